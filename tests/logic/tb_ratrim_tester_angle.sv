// Bench of the angle bench's tester sequence: one trim, then a conversion at each position in turn.
`timescale 1ns / 1ps

module tb_ratrim_tester_angle;

  localparam real    PERIOD_NS   = 5000.0;
  localparam real    CLKD_NS     = 150.0;
  localparam integer SEED        = 7;
  localparam integer CONVERSIONS = 3;

  `include "tester_top.svh"

  // Position and field of each run, held from two cycles before its start to its end
  integer   runs = 0;
  logic     trim_mode [CONVERSIONS + 1];
  logic     held [CONVERSIONS + 1];
  logic     field_run [CONVERSIONS + 1];
  logic [3:0] position_run [CONVERSIONS + 1];
  realtime  last_change = 0;

  always @(position or field) last_change = $realtime;

  always @(posedge start) begin
    if (runs <= CONVERSIONS) begin
      trim_mode[runs]    = mode;
      field_run[runs]    = field;
      position_run[runs] = position;
      held[runs]         = ($realtime - last_change) >= 2.0 * PERIOD_NS;
    end
  end

  always @(negedge clk) begin
    if (rst_n && !done && runs <= CONVERSIONS && !start) begin
      if (field !== field_run[runs] || position !== position_run[runs]) held[runs] = 1'b0;
    end
  end

  always @(posedge done) runs++;

  initial begin
    $timeformat(-6, 2, " us", 0);
    wait (finished === 1'b1);
    repeat (2) @(negedge clk);

    check(runs == CONVERSIONS + 1, $sformatf("%0d runs, expected a trim and %0d conversions", runs,
                                             CONVERSIONS));
    check(trim_mode[0] && !field_run[0] && position_run[0] == 0,
          "trim at position 0 without field");
    for (int run = 1; run <= CONVERSIONS; run++) begin
      check(!trim_mode[run] && field_run[run], $sformatf("conversion %0d with field", run));
      check(position_run[run] == run, $sformatf("conversion %0d at position %0d", run,
                                                position_run[run]));
      check(held[run], $sformatf("position and field of conversion %0d settled and held", run));
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
