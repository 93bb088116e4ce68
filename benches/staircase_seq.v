// Line sequencer of the staircase bench: one load from the reference and six metered steps.
`timescale 1ns / 1ps

module staircase_seq (
  input  wire [0:0] seq_in,
  output wire [3:0] seq_out
);

  localparam integer START_CYCLE = 4;
  localparam integer STEPS = 6;

  wire clkd = seq_in[0];

  reg [7:0] cycle = 8'd0;
  reg       loadref = 1'b0;
  reg       split = 1'b0;
  reg       step = 1'b0;
  reg       meter = 1'b0;

  assign seq_out = {loadref, split, step, meter};

  integer position;

  always @(posedge clkd) begin
    cycle <= cycle + 8'd1;
    position = cycle - START_CYCLE;

    loadref <= 1'b0;
    split   <= 1'b0;
    step    <= 1'b0;
    meter   <= 1'b0;

    // Cycles 1 to 3 let every copier sample once, because a first sample from a discharged
    // gate is slew limited.
    case (cycle)
      8'd1: loadref <= 1'b1;
      8'd2: split <= 1'b1;
      8'd3: step <= 1'b1;
      default: ;
    endcase

    if (cycle >= START_CYCLE && position < 2 + 2 * STEPS) begin
      if (position == 0) loadref <= 1'b1;
      else if (position[0] == 1'b1) split <= 1'b1;
      else begin
        step  <= 1'b1;
        meter <= 1'b1;
      end
    end
  end

endmodule
