// Reset test of ratrim_fsm: no unknown or floating output once rst_n has been low.
`timescale 1ns / 1ps

module tb_ratrim_reset;

  localparam real    PERIOD_NS    = 5000.0;
  localparam real    CLKD_NS      = 10.0;     // clkd after clk rises
  localparam real    CLKD_FALL_NS = 5.0;      // clkd after clk falls
  localparam real    MIN_PULSE_NS = 1000.0;   // shortest high or low time of the FSM's clock
  localparam integer SEED         = 7;

  // DUT
  // Inputs start unknown and stay unknown through reset on purpose.
  logic       clk  = 1'b0;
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
  logic       run;
  logic       done;
  logic [6:0] angle;
  logic       trim_sdo;

  ratrim_fsm dut (
    .clk, .clkd, .rst_n, .mode, .start, .test, .trim1, .trim2, .cmp,
    .split, .step, .loadref, .loadsb, .accept, .reject, .bload, .bout, .ax, .rd, .atb,
    .pin_1, .sfb_1, .gfs_1, .ssb1_1, .ssb2_1, .gsb1_1, .gsb2_1,
    .pin_2, .sfb_2, .gfs_2, .ssb1_2, .ssb2_2, .gsb1_2, .gsb2_2, .sbpark,
    .run, .done, .angle, .trim_sdo
  );

  wire [35:0] outputs = {split, step, loadref, loadsb, accept, reject, bload, bout, ax, rd, atb,
                         pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1,
                         pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2, sbpark,
                         run, done, angle, trim_sdo};

  // CHECKS
  integer passed   = 0;
  integer failed   = 0;
  integer unknowns = 0;
  integer seed     = SEED;
  logic   watching = 1'b0;

  task automatic check(input logic condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string what);
    if ($isunknown(outputs)) unknowns++;
    check(!$isunknown(outputs), $sformatf("%s: outputs %b", what, outputs));
  endtask

  // CLOCK GENERATOR
  // clkd follows clk only in a cycle whose clk rise sees run high. Otherwise the FSM takes clk
  // itself.
  wire fsm_clk = dut.fsm_clk;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  always @(posedge clk) begin
    if (run === 1'b1)      #CLKD_NS clkd = 1'b1;
    else if (run !== 1'b0) #CLKD_NS clkd = 1'bx;
  end

  always @(negedge clk) #CLKD_FALL_NS clkd = 1'b0;

  // sbpark is 0 in reset and otherwise 1 exactly when no p1 line uses sbus.
  // The release counts from the first edge of the FSM's clock that sees rst_n
  // high, as in the flip-flops, because the bench lets rst_n rise between edges.
  logic released = 1'b0;

  always @(posedge fsm_clk or negedge rst_n) released <= (rst_n === 1'b1);

  task automatic check_park(input string what);
    logic expected;
    expected = released &&
               !(loadsb || bload || bout || atb || ssb1_1 || gsb1_1 || ssb1_2 || gsb1_2);
    check(sbpark === expected, $sformatf("%s: sbpark %b, expected %b", what, sbpark, expected));
  endtask

  // Every output is checked at every fall of clk, away from the rising edges of
  // the FSM's clock. The analog clock must stay held in reset.
  always @(negedge clk) begin
    if (watching) begin
      check_known("cycle");
      check_park("cycle");
      if (rst_n !== 1'b1) check(run === 1'b0 && clkd === 1'b0, "analog clock held in reset");
    end
  end

  // run changes at a falling edge of the FSM's clock, with clk and clkd low, or in reset
  realtime last_fall = 0;
  integer  run_off_fall_changes = 0;

  always @(negedge fsm_clk) last_fall = $realtime;

  always @(run) begin
    if (rst_n === 1'b1 && ($realtime != last_fall || clk !== 1'b0 || clkd !== 1'b0)) begin
      run_off_fall_changes++;
      $display("FAIL at %t: run changed to %b away from a falling edge", $realtime, run);
    end
  end

  // No short pulse of the FSM's clock, resets included. It may rise with clkd,
  // or with clk in a cycle that the analog clock holds.
  logic    fsm_clk_level = 1'bx;
  realtime fsm_clk_change = 0;
  integer  short_pulses = 0;
  integer  misplaced_edges = 0;

  always @(posedge fsm_clk) begin
    if (clkd !== 1'b1 && !(clk === 1'b1 && clkd === 1'b0 && run === 1'b0)) begin
      misplaced_edges++;
      $display("FAIL at %t: FSM clock rose with clk %b, clkd %b and run %b", $realtime, clk, clkd,
               run);
    end
  end

  always @(fsm_clk) begin
    if (!$isunknown({fsm_clk, fsm_clk_level}) && $realtime - fsm_clk_change < MIN_PULSE_NS) begin
      short_pulses++;
      $display("FAIL at %t: FSM clock %b for only %.1f ns", $realtime, fsm_clk_level,
               $realtime - fsm_clk_change);
    end
    fsm_clk_level  = fsm_clk;
    fsm_clk_change = $realtime;
  end

  // Comparator answers at random in every cycle
  always @(posedge fsm_clk) begin
    #10;
    if (rst_n === 1'b1) cmp = $random(seed);
  end

  task automatic wait_done(input string what);
    integer cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < 200) begin
      @(negedge clk);
      cycles++;
    end
    check(done === 1'b1, $sformatf("%s ended after %0d cycles", what, cycles));
  endtask

  task automatic launch(input logic run_mode);
    @(negedge clk);
    mode  = run_mode;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  initial begin
    $timeformat(-6, 2, " us", 0);

    // RESET WITHOUT A CLOCK EDGE
    #(PERIOD_NS / 4.0);
    rst_n = 1'b0;
    #1;
    check_known("asynchronous reset");
    check(outputs == '0, $sformatf("outputs %b in reset", outputs));

    // CLOCK RUNS IN RESET WITH UNKNOWN INPUTS
    watching = 1'b1;
    repeat (3) @(negedge clk);

    // RELEASE INTO IDLE
    mode  = 1'b0;
    start = 1'b0;
    test  = 2'd0;
    trim1 = '0;
    trim2 = '0;
    cmp   = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(sbpark === 1'b1, "sbpark in idle after the release");
    check(run === 1'b0, "run low in idle after the release");

    // TRIM, CONVERSION, TEST BUS
    launch(1'b1);
    wait_done("trim");
    trim1 = 9'b1_01010101;
    trim2 = 9'b0_10101010;
    launch(1'b0);
    wait_done("conversion");
    for (int select = 1; select < 4; select++) begin
      test = 2'(select);
      repeat (2) @(negedge clk);
    end
    test = 2'd0;

    // RESET IN THE MIDDLE OF A CONVERSION
    // The reset falls in a parked cycle, so sbpark has to drop without an edge,
    // and run with it while the analog clock runs.
    launch(1'b0);
    repeat (30) @(negedge clk);
    check(sbpark === 1'b1, "sbpark in the cycle that the reset cuts");
    check(run === 1'b1, "run in the cycle that the reset cuts");
    #(PERIOD_NS / 8.0);
    rst_n = 1'b0;
    #1;
    check_known("reset during conversion");
    check(outputs == '0, $sformatf("outputs %b after reset during conversion", outputs));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(run === 1'b0, "run low in idle after the reset during conversion");
    launch(1'b1);
    wait_done("trim after reset");
    watching = 1'b0;

    check(run_off_fall_changes == 0, $sformatf("%0d run changes away from a falling edge",
                                               run_off_fall_changes));
    check(short_pulses == 0, $sformatf("%0d pulses of the FSM's clock shorter than %.0f ns",
                                       short_pulses, MIN_PULSE_NS));
    check(misplaced_edges == 0, $sformatf("%0d rises of the FSM's clock away from clkd or a held clk",
                                          misplaced_edges));
    $display("reset_unknowns %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
