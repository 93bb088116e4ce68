// BENCH TOP
logic clk  = 1'b0;
logic clkd = 1'b0;
logic cmp  = 1'b0;

wire [25:0] fsm_lines;
wire [9:0]  fsm_state;
wire [29:0] tester_out;

wire       rst_n    = tester_out[29];
wire       mode     = tester_out[28];
wire       start    = tester_out[27];
wire [8:0] trim1    = tester_out[26:18];
wire [8:0] trim2    = tester_out[17:9];
wire [1:0] test     = tester_out[8:7];
wire       field    = tester_out[6];
wire       finished = tester_out[5];
wire [3:0] position = tester_out[3:0];
wire       run      = fsm_state[9];
wire       done     = fsm_state[8];
wire       fsm_clk  = top.fsm.fsm.fsm_clk;

ratrim_bench_cosim top (
  .fsm_in     ({clk, clkd, rst_n, mode, start, test, trim1, trim2, cmp}),
  .tester_in  ({clk, fsm_state[8], fsm_state[0], fsm_state[7:1], 4'(CONVERSIONS)}),
  .fsm_lines  (fsm_lines),
  .fsm_state  (fsm_state),
  .tester_out (tester_out)
);

always begin
  clk = 1'b1;
  #(PERIOD_NS / 2.0) clk = 1'b0;
  #(PERIOD_NS / 2.0);
end

// Clock generator: clkd follows clk only in a cycle whose clk rise sees run high
logic    run_at_rise;
realtime clk_rise_time;

always @(posedge clk) begin
  run_at_rise   = run;
  clk_rise_time = $realtime;
  if (run === 1'b1)      #CLKD_NS clkd = 1'b1;
  else if (run !== 1'b0) #CLKD_NS clkd = 1'bx;
end

always @(negedge clk) #CLKD_FALL_NS clkd = 1'b0;

// Comparator answers at random
integer seed = SEED;

always @(posedge fsm_clk) #10 cmp = $random(seed);

// CHECKS
integer passed = 0;
integer failed = 0;

task automatic check(input logic condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL at %t: %s", $realtime, what);
  end
endtask

initial begin
  #(PERIOD_NS * 400);
  $display("FAIL: tester never finished");
  $display("%0d passed, %0d failed", passed, failed + 1);
  $finish;
end

// OUTPUTS CHANGE ONLY AT THE FSM'S CLOCK
// The FSM's clock is clkd, or clk while the analog clock is held. run changes only at a falling
// edge, with clk and clkd low.
realtime rise_time = 0;
realtime fall_time = 0;
integer  off_edge_changes = 0;
integer  run_off_fall_changes = 0;

always @(posedge fsm_clk) rise_time = $realtime;
always @(negedge fsm_clk) fall_time = $realtime;

always @(fsm_lines or fsm_state[8:0]) begin
  if (rst_n === 1'b1 && $realtime != rise_time) begin
    off_edge_changes++;
    $display("FAIL at %t: FSM outputs changed away from an edge of its clock", $realtime);
  end
end

always @(run) begin
  if (rst_n === 1'b1 && ($realtime != fall_time || clk !== 1'b0 || clkd !== 1'b0)) begin
    run_off_fall_changes++;
    $display("FAIL at %t: run changed to %b with clk %b and clkd %b, away from a falling edge",
             $realtime, run, clk, clkd);
  end
end

// NO SHORT PULSE OF THE FSM'S CLOCK
// It may rise with clkd, or with clk in a cycle that the analog clock holds.
logic    fsm_clk_level = 1'bx;
realtime fsm_clk_change = 0;
integer  short_pulses = 0;
integer  misplaced_edges = 0;

always @(posedge fsm_clk) begin
  if (rst_n === 1'b1 && clkd !== 1'b1 && !(clk === 1'b1 && clkd === 1'b0 && run === 1'b0)) begin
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

// ANALOG CLOCK BY STAGE
// run, as the clock generator sees it at each clk rise, is low in reset, in the wake cycle, in
// the shift-out and in idle, and high in every channel and ratio cycle and in idle after a cycle
// with a test-bus line. Every wrong cycle counts as a failure. The clk rise at time 0 comes in
// the same instant as the tester's reset, before run is known, so it is not checked.
localparam integer STAGE_IDLE = 0, STAGE_WAKE = 1, STAGE_CHANNEL = 2, STAGE_SHIFT = 3,
                   STAGE_RATIO = 4;

integer clocked_cycles [5];   // index stage
integer held_cycles [5];
logic   atb_before = 1'b0;    // a test-bus line was set in the cycle before

initial begin
  foreach (clocked_cycles[i]) clocked_cycles[i] = 0;
  foreach (held_cycles[i]) held_cycles[i] = 0;
end

always @(posedge fsm_clk) begin : stage_check
  integer stage;
  logic   run_expected;

  #10;
  stage = top.fsm.fsm.stage_q;
  if (rst_n !== 1'b1) begin
    run_expected = 1'b0;
  end else begin
    case (stage)
      STAGE_CHANNEL, STAGE_RATIO: run_expected = 1'b1;
      STAGE_IDLE:                 run_expected = atb_before;
      default:                    run_expected = 1'b0;
    endcase
  end
  if (run_at_rise !== run_expected && clk_rise_time > 0) begin
    failed++;
    $display("FAIL at %t: run %b at the clk rise, in stage %0d", $realtime, run_at_rise, stage);
  end
  if (rst_n === 1'b1) begin
    if (run_at_rise === 1'b1) clocked_cycles[stage]++;
    else                      held_cycles[stage]++;
  end
  atb_before = (fsm_lines[15] === 1'b1);
end

task automatic check_clock(input integer runs, input integer trims);
  check(off_edge_changes == 0, $sformatf("%0d output changes away from the FSM's clock",
                                         off_edge_changes));
  check(run_off_fall_changes == 0, $sformatf("%0d run changes away from a falling edge",
                                             run_off_fall_changes));
  check(short_pulses == 0, $sformatf("%0d pulses of the FSM's clock shorter than %.0f ns",
                                     short_pulses, MIN_PULSE_NS));
  check(misplaced_edges == 0, $sformatf("%0d rises of the FSM's clock away from clkd or a held clk",
                                        misplaced_edges));
  check(clocked_cycles[STAGE_WAKE] == 0 && held_cycles[STAGE_WAKE] == runs,
        $sformatf("%0d held and %0d clocked wake cycles in %0d runs", held_cycles[STAGE_WAKE],
                  clocked_cycles[STAGE_WAKE], runs));
  check(clocked_cycles[STAGE_SHIFT] == 0 && held_cycles[STAGE_SHIFT] == 18 * trims,
        $sformatf("%0d held and %0d clocked shift-out cycles", held_cycles[STAGE_SHIFT],
                  clocked_cycles[STAGE_SHIFT]));
  check(held_cycles[STAGE_CHANNEL] == 0 && held_cycles[STAGE_RATIO] == 0 &&
        clocked_cycles[STAGE_CHANNEL] > 0 && clocked_cycles[STAGE_RATIO] > 0,
        $sformatf("%0d channel and %0d ratio cycles held",
                  held_cycles[STAGE_CHANNEL], held_cycles[STAGE_RATIO]));
  check(held_cycles[STAGE_IDLE] > 0, "idle held");
  $display("cycles held and clocked: idle %0d %0d, wake %0d %0d, channel %0d %0d, shift %0d %0d, ratio %0d %0d",
           held_cycles[0], clocked_cycles[0], held_cycles[1], clocked_cycles[1], held_cycles[2],
           clocked_cycles[2], held_cycles[3], clocked_cycles[3], held_cycles[4], clocked_cycles[4]);
endtask
