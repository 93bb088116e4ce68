// Bench of the transistor benches' tester against ratrim_fsm, wired as on the A-card.
`timescale 1ns / 1ps

module tb_ratrim_tester;

  localparam real    PERIOD_NS = 5000.0;
  localparam real    CLKD_NS   = 150.0;    // clkd after clk rises
  localparam integer SEED      = 99;
  localparam integer CONVERSIONS = 0;      // the zero-field sequence takes no count

  `include "tester_top.svh"

  wire       loadsb   = fsm_lines[22];
  wire       bload    = fsm_lines[19];
  wire       bout     = fsm_lines[18];
  wire       atb      = fsm_lines[15];
  wire       ssb1_1   = fsm_lines[11];
  wire       gsb1_1   = fsm_lines[9];
  wire       ssb1_2   = fsm_lines[4];
  wire       gsb1_2   = fsm_lines[2];
  wire       sbpark   = fsm_lines[0];
  wire       p1_bus   = loadsb | bload | bout | atb | ssb1_1 | gsb1_1 | ssb1_2 | gsb1_2;

  // FSM trim register after each run, and field while each run was busy
  logic [17:0] trimmed;
  logic [17:0] replayed [2];
  logic        field_in_run [3];
  logic        field_steady [3];
  integer      runs = 0;
  integer      test1_cycles = 0;
  integer      test2_cycles = 0;

  always @(negedge clk) begin
    if (rst_n && !done && runs < 3) begin
      if (field !== field_in_run[runs]) field_steady[runs] = 1'b0;
    end
  end

  always @(posedge done) begin
    if (runs == 0) trimmed = {top.fsm.fsm.code1_q, top.fsm.fsm.code2_q};
    else           replayed[runs - 1] = {top.fsm.fsm.code1_q, top.fsm.fsm.code2_q};
    runs++;
  end

  always @(negedge done) begin
    if (runs < 3) begin
      field_in_run[runs] = field;
      field_steady[runs] = 1'b1;
    end
  end

  always @(negedge clk) begin
    if (atb && ssb1_1 && done) test1_cycles++;
    if (atb && ssb1_2 && done) test2_cycles++;
  end

  // LINE ORDER AND SBUS PARK
  // Every cycle against the FSM's own ports and the park rule; every wrong
  // cycle counts as a failure.
  wire [25:0] named_lines = {top.fsm.fsm.split, top.fsm.fsm.step, top.fsm.fsm.loadref,
                             top.fsm.fsm.loadsb, top.fsm.fsm.accept, top.fsm.fsm.reject,
                             top.fsm.fsm.bload, top.fsm.fsm.bout, top.fsm.fsm.ax, top.fsm.fsm.rd,
                             top.fsm.fsm.atb,
                             top.fsm.fsm.pin_1, top.fsm.fsm.sfb_1, top.fsm.fsm.gfs_1,
                             top.fsm.fsm.ssb1_1, top.fsm.fsm.ssb2_1, top.fsm.fsm.gsb1_1,
                             top.fsm.fsm.gsb2_1,
                             top.fsm.fsm.pin_2, top.fsm.fsm.sfb_2, top.fsm.fsm.gfs_2,
                             top.fsm.fsm.ssb1_2, top.fsm.fsm.ssb2_2, top.fsm.fsm.gsb1_2,
                             top.fsm.fsm.gsb2_2, top.fsm.fsm.sbpark};
  logic   released = 1'b0;
  integer line_cycles = 0;
  integer parked_cycles = 0;

  always @(posedge clkd or negedge rst_n) released <= (rst_n === 1'b1);

  always @(negedge clk) begin
    if (fsm_lines !== named_lines) begin
      failed++;
      $display("FAIL at %t: fsm_lines %b, FSM ports %b", $realtime, fsm_lines, named_lines);
    end
    if (sbpark !== (released && !p1_bus)) begin
      failed++;
      $display("FAIL at %t: sbpark %b with p1 bus lines %b", $realtime, sbpark, p1_bus);
    end
    line_cycles++;
    if (sbpark) parked_cycles++;
  end

  initial begin
    $timeformat(-6, 2, " us", 0);
    field_in_run[0] = 1'b0;
    field_steady[0] = 1'b1;
    wait (finished === 1'b1);
    repeat (2) @(negedge clk);

    check(runs == 3, $sformatf("%0d runs, expected trim and two conversions", runs));
    check({trim1, trim2} == trimmed,
          $sformatf("fuses %b %b, trim register %b", trim1, trim2, trimmed));
    check(replayed[0] == trimmed && replayed[1] == trimmed,
          $sformatf("replayed %b %b, trimmed %b", replayed[0], replayed[1], trimmed));
    check(field_steady[0] && !field_in_run[0], "field off and steady during the trim");
    check(field_steady[1] && field_in_run[1], "field on and steady during the first conversion");
    check(field_steady[2] && !field_in_run[2], "field off and steady during the second conversion");
    check(test1_cycles >= 3, $sformatf("S1 on atb for %0d cycles", test1_cycles));
    check(test2_cycles >= 3, $sformatf("S2 on atb for %0d cycles", test2_cycles));
    check(fsm_lines == 26'd1, $sformatf("lines %b after the test bus", fsm_lines));
    check(parked_cycles > 0 && parked_cycles < line_cycles,
          $sformatf("sbpark on in %0d of %0d cycles", parked_cycles, line_cycles));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
