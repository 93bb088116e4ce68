// Production tester of the transistor benches: reset, trim, fuse return, conversions, test bus.
`timescale 1ns / 1ps

// tester_in  {clk, done, trim_sdo, angle[6:0], conversions[3:0]}
// tester_out {rst_n, mode, start, trim1[8:0], trim2[8:0], test[1:0], field, finished, ripple,
//             position[3:0]}
// Both are handed to ngspice most significant bit first. Every output changes
// and every input is sampled on the falling edge of clk, half a period away
// from clkd, so neither side of the FSM interface races.
module tester (
  input  wire [13:0] tester_in,
  output wire [29:0] tester_out
);

  localparam integer RESET_CYCLES  = 3;
  localparam integer SETTLE_CYCLES = 2;   // field on or off before start
  localparam integer TEST_CYCLES   = 4;
  localparam integer PRIME_CYCLES   = 6;   // priming at the start of a trim
  localparam integer CHANNEL_CYCLES = 21;  // conversion of channel 1 in a trim

  wire       clk         = tester_in[13];
  wire       done        = tester_in[12];
  wire       trim_sdo    = tester_in[11];
  wire [6:0] angle       = tester_in[10:4];
  wire [3:0] conversions = tester_in[3:0];  // angle bench: conversions after the trim

  reg        rst_n;
  reg        mode;
  reg        start;
  reg  [8:0] trim1;
  reg  [8:0] trim2;
  reg  [1:0] test;
  reg        field;
  reg        finished;
  reg        ripple;                // supply bench: square wave on VDDA
  reg  [3:0] position;              // angle bench: sensor angle theta_N, 0 in the trim
  reg [17:0] shifted;
  integer    conversion;

  assign tester_out = {rst_n, mode, start, trim1, trim2, test, field, finished, ripple, position};

  // FSM HANDSHAKE
  // start is held for one clk period, which always contains one clkd edge.
  // By the next falling edge the FSM is busy and has cleared done.
  task run(input run_mode);
    begin
      mode  = run_mode;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      while (!done) begin
        shifted = {shifted[16:0], trim_sdo};
        @(negedge clk);
      end
    end
  endtask

  // TRIM AND FUSE RETURN
  // done rises right after the last shifted bit, so the last 18 samples
  // before it are sign1, bit7..bit0 of channel 1, then the same of channel 2.
  task trim(input with_ripple);
    begin
      if (with_ripple) fork
        run(1'b1);
        begin
          repeat (PRIME_CYCLES) @(negedge clk);
          ripple = 1'b1;
          repeat (CHANNEL_CYCLES) @(negedge clk);
          ripple = 1'b0;
        end
      join else
        run(1'b1);
      trim1 = shifted[17:9];
      trim2 = shifted[8:0];
      $display("tester: trim1 %b_%b trim2 %b_%b at %t", trim1[8], trim1[7:0], trim2[8], trim2[7:0], $realtime);
    end
  endtask

  // CONVERSION
  task convert(input with_field);
    begin
      field = with_field;
      repeat (SETTLE_CYCLES) @(negedge clk);
      run(1'b0);
      $display("tester: angle %0d with field %0d at position %0d at %t", angle, with_field, position,
               $realtime);
    end
  endtask

  // TEST BUS
  task read_bus;
    begin
      test = 2'd1;
      repeat (TEST_CYCLES) @(negedge clk);
      test = 2'd2;
      repeat (TEST_CYCLES) @(negedge clk);
      test = 2'd0;
    end
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    rst_n    = 1'b0;
    mode     = 1'b0;
    start    = 1'b0;
    trim1    = 9'd0;
    trim2    = 9'd0;
    test     = 2'd0;
    field    = 1'b0;
    finished = 1'b0;
    ripple   = 1'b0;
    position = 4'd0;
    shifted  = 18'd0;

    // RESET
    // Counting starts at the first high clk. ngspice sets every input from x
    // to 0 at time 0, which is a falling edge that never came from the bench.
    wait (clk === 1'b1);
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

`ifdef TESTER_SUPPLY
    // CLEAN TRIM, THEN A TRIM WITH VDDA STEPS DURING CHANNEL 1, EACH REPLAYED
    // ripple is raised after the priming cycles and held for the 21 cycles of
    // channel 1, which end before the falling clk edge that closes the window.
    trim(1'b0);
    convert(1'b0);
    read_bus();
    trim(1'b1);
    convert(1'b0);
    read_bus();
`elsif TESTER_ZERO_FIELD
    // FULL-SCALE CONVERSION, THEN ONE WITHOUT FIELD, THEN THE TEST BUS
    trim(1'b0);
    convert(1'b1);
    convert(1'b0);
    read_bus();
`else
    // ONE TRIM, THEN ONE CONVERSION AT EACH SENSOR ANGLE IN TURN
    // The angle turns at the falling clk edge before the settling cycles of its conversion.
    trim(1'b0);
    for (conversion = 1; conversion <= conversions; conversion = conversion + 1) begin
      position = conversion;
      convert(1'b1);
    end
`endif
    finished = 1'b1;
    $display("tester: finished at %t", $realtime);
  end

endmodule

// ngspice runs a single Icarus engine per process, so the benches load the
// tester and the FSM as one top. They stay unconnected here and meet through
// the bench's own nodes. Node lists on the A-card:
// inputs  fsm_in (25), tester_in (14)
// outputs fsm_lines (26), fsm_state (9), tester_out (30)
module ratrim_bench_cosim (
  input  wire [24:0] fsm_in,
  input  wire [13:0] tester_in,
  output wire [25:0] fsm_lines,
  output wire [8:0]  fsm_state,
  output wire [29:0] tester_out
);

  ratrim_fsm_cosim fsm (
    .fsm_in    (fsm_in),
    .fsm_lines (fsm_lines),
    .fsm_state (fsm_state)
  );

  tester production_tester (
    .tester_in  (tester_in),
    .tester_out (tester_out)
  );

endmodule
