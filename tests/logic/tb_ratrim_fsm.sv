// Self-checking bench of ratrim_fsm around a current-level model of the copiers.
`timescale 1ns / 1ps

module tb_ratrim_fsm;

  localparam real    PERIOD_NS         = 5000.0;
  localparam real    IREF_ST           = 0.708333;   // uA, 17/24 of iref
  localparam real    LSB_DEG           = 2.8125;
  localparam real    FIRST_SAMPLE_GAIN = 0.95;       // slew-limited sample from a discharged gate
  localparam integer SEED              = 20240611;

  // DUT
  logic       clkd = 1'b0;
  logic       rst_n;
  logic       mode;
  logic       start;
  logic [1:0] test;
  logic [8:0] trim1;
  logic [8:0] trim2;
  logic       cmp;

  logic split, step, loadref, loadsb, accept, reject, bload, bout, ax, rd, atb;
  logic pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1;
  logic pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2;
  logic       sbpark;
  logic       done;
  logic [6:0] angle;
  logic       trim_sdo;

  ratrim_fsm dut (
    .clkd, .rst_n, .mode, .start, .test, .trim1, .trim2, .cmp,
    .split, .step, .loadref, .loadsb, .accept, .reject, .bload, .bout, .ax, .rd, .atb,
    .pin_1, .sfb_1, .gfs_1, .ssb1_1, .ssb2_1, .gsb1_1, .gsb2_1,
    .pin_2, .sfb_2, .gfs_2, .ssb1_2, .ssb2_2, .gsb1_2, .gsb2_2, .sbpark,
    .done, .angle, .trim_sdo
  );

  always #(PERIOD_NS / 2.0) clkd = ~clkd;

  // RESULTS
  integer passed = 0;
  integer failed = 0;
  integer seed   = SEED;

  task automatic check(input logic condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // ANALOG MODEL
  // Currents in uA, each the value that a copier pushes while it holds.
  real radix = 0.52;
  real sensor1, sensor2;
  real s1, g1, s2, g2, b, a, c1, c2, c3;
  real bus_p1, bus_p2, atb_current;
  logic [8:0] primed = '0;   // {s1, g1, s2, g2, b, a, c1, c2, c3} sampled since power-up
  integer model_errors = 0;

  task automatic model_error(input string what);
    model_errors++;
    $display("MODEL at %t: %s", $realtime, what);
  endtask

  function automatic real settle(input logic first, input real value);
    return first ? FIRST_SAMPLE_GAIN * value : value;
  endfunction

  task automatic phase1;
    real s1_n, g1_n, s2_n, g2_n, b_n, a_n, c1_n, c2_n, c3_n;
    integer samplers, c1_sources;
    logic [8:0] sampling, first;

    // Bus drivers and takers
    bus_p1 = 0.0;
    if (ssb1_1 && !sfb_1) bus_p1 += s1;
    if (gsb1_1 && !gfs_1) bus_p1 += g1;
    if (ssb1_2 && !sfb_2) bus_p1 += s2;
    if (gsb1_2 && !gfs_2) bus_p1 += g2;
    if (bout)             bus_p1 += b;
    samplers   = bload + loadsb + sfb_1 + gfs_1 + sfb_2 + gfs_2;
    c1_sources = loadref + loadsb + step;

    // Illegal combinations
    if (samplers > 1)                 model_error("two copiers sample sbus");
    if (samplers > 0 && atb)          model_error("a copier samples sbus while atb is on");
    if (c1_sources > 1)               model_error("C1 has two sources");
    if (split && step)                model_error("split and step together");
    if (accept && reject)             model_error("accept and reject together");
    if (accept && (bload || step))    model_error("B or A has two sources");
    if (bload && bout)                model_error("B samples and drives sbus");
    if (sfb_1 && (pin_1 || !ssb1_1))  model_error("S1 sample path");
    if (sfb_2 && (pin_2 || !ssb1_2))  model_error("S2 sample path");
    if (gfs_1 && !gsb1_1)             model_error("G1 sample path");
    if (gfs_2 && !gsb1_2)             model_error("G2 sample path");
    if (pin_1 && ssb1_1)              model_error("sensor 1 on sbus");
    if (pin_2 && ssb1_2)              model_error("sensor 2 on sbus");

    // Sampling, all from the values held at the start of p1
    s1_n = s1; g1_n = g1; s2_n = s2; g2_n = g2;
    b_n = b; a_n = a; c1_n = c1; c2_n = c2; c3_n = c3;
    if (pin_1)   s1_n = -sensor1;
    if (pin_2)   s2_n = -sensor2;
    if (sfb_1)   s1_n = -bus_p1;
    if (sfb_2)   s2_n = -bus_p1;
    if (gfs_1)   g1_n = -bus_p1;
    if (gfs_2)   g2_n = -bus_p1;
    if (bload)   b_n  = -bus_p1;
    if (loadsb)  c1_n = -bus_p1;
    if (loadref) c1_n = -IREF_ST;
    if (split) begin
      c2_n = -radix * c1;
      c3_n = -(1.0 - radix) * c1;
    end
    if (step) begin
      a_n  = -(b + c3);
      c1_n = -c2;
    end
    if (accept)  b_n = -a;
    if (atb)     atb_current = bus_p1;

    // First sample after power-up
    // Every storage gate starts at 0 V, so a copier's first sample falls short.
    sampling = {pin_1 || sfb_1, gfs_1, pin_2 || sfb_2, gfs_2, bload || accept, step,
                loadref || loadsb || step, split, split};
    first    = sampling & ~primed;
    primed  |= sampling;
    s1_n = settle(first[8], s1_n);
    g1_n = settle(first[7], g1_n);
    s2_n = settle(first[6], s2_n);
    g2_n = settle(first[5], g2_n);
    b_n  = settle(first[4], b_n);
    a_n  = settle(first[3], a_n);
    c1_n = settle(first[2], c1_n);
    c2_n = settle(first[1], c2_n);
    c3_n = settle(first[0], c3_n);

    s1 = s1_n; g1 = g1_n; s2 = s2_n; g2 = g2_n;
    b = b_n; a = a_n; c1 = c1_n; c2 = c2_n; c3 = c3_n;
  endtask

  // The comparator output is random in a cycle without a read, so that a
  // decision taken from a stale or absent read shows up as a failure.
  task automatic phase2;
    integer drivers;

    bus_p2  = 0.0;
    drivers = ax + ssb2_1 + gsb2_1 + ssb2_2 + gsb2_2;
    if (ax)     bus_p2 += a;
    if (ssb2_1) bus_p2 += s1;
    if (gsb2_1) bus_p2 += g1;
    if (ssb2_2) bus_p2 += s2;
    if (gsb2_2) bus_p2 += g2;

    if (rd && drivers == 0) model_error("read of an empty sbus");
    if (!rd && drivers > 0) model_error("sbus driven in p2 without a read");

    if (rd) cmp = (bus_p2 > 0.0);
    else    cmp = $random(seed);
  endtask

  // SBUS PARK
  // Checked in every cycle, reset included, and every wrong cycle counts as a
  // failure. Right cycles are tallied by stage and sbpark value.
  integer park_tally [10];  // index {stage, sbpark}

  task automatic check_park;
    logic expected;
    expected = (rst_n === 1'b1) &&
               !(loadsb || bload || bout || atb || ssb1_1 || gsb1_1 || ssb1_2 || gsb1_2);
    if (sbpark !== expected) begin
      failed++;
      $display("FAIL at %t: sbpark %b, expected %b", $realtime, sbpark, expected);
    end else if (rst_n === 1'b1) begin
      park_tally[{dut.stage_q, sbpark}]++;
    end
  endtask

  always @(posedge clkd) begin
    #10;
    check_park();
    check_warmup();
    if (rst_n === 1'b1) begin
      phase1();
      phase2();
    end
  end

  // LINES CHANGE ONLY AT CLKD
  wire [34:0] outputs = {split, step, loadref, loadsb, accept, reject, bload, bout, ax, rd, atb,
                         pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1,
                         pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2, sbpark,
                         done, angle, trim_sdo};
  realtime last_edge = 0;
  integer  off_edge_changes = 0;

  always @(posedge clkd) last_edge = $realtime;

  always @(outputs) begin
    if (rst_n === 1'b1 && $realtime != last_edge) begin
      off_edge_changes++;
      $display("FAIL at %t: outputs changed away from a clkd edge", $realtime);
    end
  end

  // TRIM PRIMING AND CHANNEL WARM-UP
  // The bench counts every run's cycles itself and checks the whole line set
  // in the priming cycles of a trim and in c0..c2 of each channel sequence,
  // trim and conversion alike.
  localparam integer PRIME_CYCLES          = 6;
  localparam integer TRIM_RUN_CYCLES       = 66;
  localparam integer CONVERSION_RUN_CYCLES = 61;
  localparam integer TRIM_CHANNEL_CYCLES   = 21;
  localparam integer REPLAY_CHANNEL_CYCLES = 23;

  integer run_cycle = -1;     // cycle of the run that starts at this edge
  logic   run_is_trim;
  integer runs_started [2];   // index mode
  integer warmup_tally [4];   // index {mode, channel}
  integer prime_tally = 0;

  always @(posedge clkd) begin
    if (rst_n !== 1'b1) begin
      run_cycle = -1;
    end else if (run_cycle >= 0) begin
      run_cycle++;
      if (run_cycle == (run_is_trim ? TRIM_RUN_CYCLES : CONVERSION_RUN_CYCLES)) run_cycle = -1;
    end else if (start) begin
      run_cycle   = 0;
      run_is_trim = mode;
      runs_started[mode]++;
    end
  end

  function automatic logic [25:0] warmup_lines(input integer cycle, input logic channel);
    logic [10:0] shared;   // split step loadref loadsb accept reject bload bout ax rd atb
    logic [6:0]  copier;   // pin sfb gfs ssb1 ssb2 gsb1 gsb2
    logic        park;
    case (cycle)
      0: begin shared = 11'b001_0000_0000; copier = 7'b101_0010; park = 1'b0; end
      1: begin shared = 11'b100_0001_0000; copier = 7'b100_0000; park = 1'b0; end
      default: begin shared = 11'b010_0000_0010; copier = 7'b100_0100; park = 1'b1; end
    endcase
    return channel ? {shared, 7'd0, copier, park} : {shared, copier, 7'd0, park};
  endfunction

  // Both pins sampled throughout, C1 and G1 in p0, the staircase split and B
  // in p1, C1, A and G2 in p2, then pin samples alone.
  function automatic logic [25:0] prime_lines(input integer cycle);
    logic [10:0] shared;
    logic [6:0]  copier1, copier2;
    logic        park;
    copier1 = 7'b100_0000;
    copier2 = 7'b100_0000;
    case (cycle)
      0: begin shared = 11'b001_0000_0000; copier1 = 7'b101_0010; park = 1'b0; end
      1: begin shared = 11'b100_0001_0000; park = 1'b0; end
      2: begin shared = 11'b010_0000_0000; copier2 = 7'b101_0010; park = 1'b0; end
      default: begin shared = '0; park = 1'b1; end
    endcase
    return {shared, copier1, copier2, park};
  endfunction

  // Runs before the model's p1, so in c2 it sees G and B as c0 and c1 left them.
  task automatic check_warmup;
    integer      length, cycle, channel_cycle;
    logic        channel;
    logic [25:0] expected;
    real         g_held;

    if (run_cycle < 0) return;
    if (run_is_trim && run_cycle < PRIME_CYCLES) begin
      expected = prime_lines(run_cycle);
      if (outputs[34:9] !== expected) begin
        failed++;
        $display("FAIL at %t: trim priming p%0d lines %b, expected %b", $realtime, run_cycle,
                 outputs[34:9], expected);
      end else begin
        prime_tally++;
      end
      return;
    end

    length        = run_is_trim ? TRIM_CHANNEL_CYCLES : REPLAY_CHANNEL_CYCLES;
    channel_cycle = run_is_trim ? run_cycle - PRIME_CYCLES : run_cycle;
    if (channel_cycle >= 2 * length) return;
    channel = (channel_cycle >= length);
    cycle   = channel_cycle % length;
    if (cycle > 2) return;

    expected = warmup_lines(cycle, channel);
    g_held   = channel ? g2 : g1;
    if (outputs[34:9] !== expected) begin
      failed++;
      $display("FAIL at %t: %s CH(%0d) c%0d lines %b, expected %b", $realtime,
               run_is_trim ? "trim" : "conversion", channel + 1, cycle, outputs[34:9], expected);
    end else if (cycle == 2 && (magnitude(g_held) > 1e-12 || magnitude(b) > 1e-12)) begin
      failed++;
      $display("FAIL at %t: warm-up left G%0d %f and B %f", $realtime, channel + 1, g_held, b);
    end else begin
      warmup_tally[{run_is_trim, channel}]++;
    end
  endtask

  // TRIM REFERENCE
  // The ideal trim of one sensor current, as the copier chain computes it.
  function automatic logic [8:0] ideal_trim(input real current);
    real         residue, weight;
    logic [8:0]  code;
    code[8] = (-current > 0.0);
    residue = code[8] ? -current : current;
    weight  = (1.0 - radix) * IREF_ST;
    for (int i = 7; i >= 0; i--) begin
      code[i] = (residue - weight > 0.0);
      if (code[i]) residue -= weight;
      weight *= radix;
    end
    return code;
  endfunction

  function automatic real trim_value(input logic [8:0] code);
    real value, weight;
    value  = 0.0;
    weight = (1.0 - radix) * IREF_ST;
    for (int i = 7; i >= 0; i--) begin
      if (code[i]) value += weight;
      weight *= radix;
    end
    return code[8] ? -value : value;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // SEQUENCES
  task automatic wait_cycles(input integer count);
    repeat (count) @(negedge clkd);
  endtask

  task automatic launch(input logic run_mode);
    @(negedge clkd);
    mode  = run_mode;
    start = 1'b1;
    @(negedge clkd);
    start = 1'b0;
    mode  = $random(seed);
  endtask

  task automatic wait_done(output integer cycles, output logic [17:0] shifted);
    cycles  = 0;
    shifted = '0;
    while (!done && cycles < 200) begin
      shifted = {shifted[16:0], trim_sdo};
      @(negedge clkd);
      cycles++;
    end
  endtask

  logic [8:0] fused1, fused2;

  task automatic run_trim(input real offset1, input real offset2, input string label);
    integer      cycles;
    logic [17:0] shifted;
    logic [8:0]  expected1, expected2;

    sensor1 = offset1;
    sensor2 = offset2;
    launch(1'b1);
    wait_done(cycles, shifted);
    fused1    = shifted[17:9];
    fused2    = shifted[8:0];
    expected1 = ideal_trim(offset1);
    expected2 = ideal_trim(offset2);
    check(cycles == TRIM_RUN_CYCLES, $sformatf("%s trim took %0d cycles", label, cycles));
    check(fused1 == expected1, $sformatf("%s trim1 %b, expected %b", label, fused1, expected1));
    check(fused2 == expected2, $sformatf("%s trim2 %b, expected %b", label, fused2, expected2));
    $display("%s: radix %.3f offsets %+.3f %+.3f uA, trim1 %b_%b trim2 %b_%b, residual %+.2f %+.2f nA",
             label, radix, offset1, offset2, fused1[8], fused1[7:0], fused2[8], fused2[7:0],
             1000.0 * (offset1 - trim_value(fused1)), 1000.0 * (offset2 - trim_value(fused2)));
  endtask

  integer worst_error = 0;

  task automatic run_conversion(input real theta, input real amplitude,
                                input real offset1, input real offset2,
                                input logic poke_start, input string label);
    integer      cycles, elapsed, expected, error;
    logic [17:0] shifted;
    real         signal1, signal2, sigma1, sigma2;

    sensor1 = offset1 + amplitude * $cos(theta * 3.14159265358979 / 180.0);
    sensor2 = offset2 + amplitude * $sin(theta * 3.14159265358979 / 180.0);
    trim1   = fused1;
    trim2   = fused2;
    launch(1'b0);
    elapsed = 0;
    if (poke_start) begin
      trim1 = ~fused1;
      trim2 = ~fused2;
      wait_cycles(20);
      mode  = 1'b1;
      start = 1'b1;
      wait_cycles(1);
      start   = 1'b0;
      elapsed = 21;
    end
    wait_done(cycles, shifted);
    cycles += elapsed;

    expected = $rtoi($floor(theta / LSB_DEG)) % 128;
    error    = (angle - expected + 128) % 128;
    if (error > 64) error = 128 - error;
    if (error > worst_error) worst_error = error;
    check(error <= 1, $sformatf("%s theta %.2f deg: angle %0d, expected %0d", label, theta, angle, expected));
    check(cycles == 61, $sformatf("%s conversion took %0d cycles", label, cycles));

    // S holds sigma*s and G holds -sigma*s after the replay
    sigma1  = fused1[8] ? -1.0 : 1.0;
    sigma2  = fused2[8] ? -1.0 : 1.0;
    signal1 = sensor1 - trim_value(fused1);
    signal2 = sensor2 - trim_value(fused2);
    check(magnitude(s1 - sigma1 * signal1) < 1e-9 && magnitude(g1 + s1) < 1e-9,
          $sformatf("%s S1 %f G1 %f, expected %f", label, s1, g1, sigma1 * signal1));
    check(magnitude(s2 - sigma2 * signal2) < 1e-9 && magnitude(g2 + s2) < 1e-9,
          $sformatf("%s S2 %f G2 %f, expected %f", label, s2, g2, sigma2 * signal2));
  endtask

  // Test bus while idle: S1, S2 and B in turn on atb
  task automatic run_test_bus(input string label);
    test = 2'd1;
    wait_cycles(2);
    check(atb && ssb1_1 && !ssb1_2 && !bout && magnitude(atb_current - s1) < 1e-9,
          $sformatf("%s test 1: atb %f, S1 %f", label, atb_current, s1));
    test = 2'd2;
    wait_cycles(2);
    check(atb && ssb1_2 && !ssb1_1 && !bout && magnitude(atb_current - s2) < 1e-9,
          $sformatf("%s test 2: atb %f, S2 %f", label, atb_current, s2));
    test = 2'd3;
    wait_cycles(2);
    check(atb && bout && !ssb1_1 && !ssb1_2 && magnitude(atb_current - b) < 1e-9,
          $sformatf("%s test 3: atb %f, B %f", label, atb_current, b));
    test = 2'd0;
    wait_cycles(2);
    check(outputs[34:9] == 26'd1, $sformatf("%s test 0: lines %b", label, outputs[34:9]));
  endtask

  // CASES
  real fixed_angles[12] = '{1.5, 3.0, 44.0, 50.0, 62.0, 100.0, 133.0, 152.0, 196.5, 241.0, 289.0, 337.0};

  task automatic run_case(input real offset1, input real offset2, input real amplitude,
                          input real case_radix, input integer sweep_points, input string label);
    radix = case_radix;
    run_trim(offset1, offset2, label);
    foreach (fixed_angles[i])
      run_conversion(fixed_angles[i], amplitude, offset1, offset2, 1'b0, label);
    for (int i = 0; i < sweep_points; i++)
      run_conversion((i + 0.37) * 360.0 / sweep_points, amplitude, offset1, offset2, 1'b0, label);
    run_conversion(62.0, amplitude, offset1, offset2, 1'b1, {label, " start while busy"});
    run_test_bus(label);
  endtask

  initial begin
    $timeformat(-6, 2, " us", 0);
    rst_n = 1'b0;
    mode  = 1'b0;
    start = 1'b0;
    test  = 2'd0;
    trim1 = '0;
    trim2 = '0;
    cmp   = 1'b0;
    s1 = 0.0; g1 = 0.0; s2 = 0.0; g2 = 0.0;
    b = 0.0; a = 0.0; c1 = 0.0; c2 = 0.0; c3 = 0.0;
    atb_current = 0.0;
    foreach (park_tally[i]) park_tally[i] = 0;
    foreach (runs_started[i]) runs_started[i] = 0;
    foreach (warmup_tally[i]) warmup_tally[i] = 0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(2);

    run_case( 0.60, -0.60, 1.2, 0.52,  64, "offsets +0.60 -0.60");
    run_case(-0.60,  0.60, 1.2, 0.52,  64, "offsets -0.60 +0.60");
    run_case( 0.00,  0.60, 1.2, 0.52,  64, "offsets 0 +0.60");
    run_case( 0.60,  0.00, 1.2, 0.52,  64, "offsets +0.60 0");
    run_case(-0.60,  0.00, 1.2, 0.52,  32, "offsets -0.60 0");
    run_case( 0.00, -0.60, 1.2, 0.52,  32, "offsets 0 -0.60");
    run_case( 0.60, -0.60, 0.6, 0.52,  64, "amplitude 0.6");
    run_case( 0.60, -0.60, 1.2, 0.505, 64, "radix 0.505");
    run_case(-0.60,  0.60, 1.2, 0.545, 64, "radix 0.545");

    check(model_errors == 0, $sformatf("%0d illegal line combinations", model_errors));
    check(off_edge_changes == 0, $sformatf("%0d output changes away from clkd", off_edge_changes));
    check(park_tally[0] > 0 && park_tally[1] > 0, "sbpark both ways in idle");
    check(park_tally[2] > 0 && park_tally[3] > 0, "sbpark both ways in the trim priming");
    check(park_tally[4] > 0 && park_tally[5] > 0, "sbpark both ways in the channel sequence");
    check(park_tally[7] > 0, "sbpark during the shift-out");
    check(park_tally[8] > 0 && park_tally[9] > 0, "sbpark both ways in the ratio conversion");
    $display("sbpark cycles, off and on: idle %0d %0d, priming %0d %0d, channel %0d %0d, shift %0d %0d, ratio %0d %0d",
             park_tally[0], park_tally[1], park_tally[2], park_tally[3], park_tally[4],
             park_tally[5], park_tally[6], park_tally[7], park_tally[8], park_tally[9]);
    for (int m = 0; m < 2; m++)
      check(runs_started[m] > 0 && warmup_tally[2 * m] == 3 * runs_started[m] &&
            warmup_tally[2 * m + 1] == 3 * runs_started[m],
            $sformatf("%s warm-up right in %0d and %0d cycles of %0d runs", m ? "trim" : "conversion",
                      warmup_tally[2 * m], warmup_tally[2 * m + 1], runs_started[m]));
    check(prime_tally == PRIME_CYCLES * runs_started[1],
          $sformatf("trim priming right in %0d cycles of %0d runs", prime_tally, runs_started[1]));
    $display("trim priming cycles right: %0d of %0d runs", prime_tally, runs_started[1]);
    $display("warm-up cycles right, channel 1 and 2: trim %0d %0d of %0d runs, conversion %0d %0d of %0d runs",
             warmup_tally[2], warmup_tally[3], runs_started[1],
             warmup_tally[0], warmup_tally[1], runs_started[0]);
    $display("worst angle error %0d LSB", worst_error);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
