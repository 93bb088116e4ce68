// Line sequencer of the radix bench: two replays of eight trials on the staircase and accumulator.
`timescale 1ns / 1ps

// seq_in  {clkd}
// seq_out {loadref, split, step, accept, reject, bload, ax, meter}
// Lines change on the rising edge of clkd, as the FSM's do. Cycles 1 to 3 let every
// copier sample once, because a first sample from a discharged gate is slew limited.
// The first pass rejects every trial, so A reads each weight alone; the second
// accepts every trial, so A also reads the accumulator's transfer gain.
module radix_seq #(
  parameter integer PASS_CYCLES = 18   // cycles of one pass: two of loading, two a trial
) (
  input  wire [0:0] seq_in,
  output wire [7:0] seq_out
);

  localparam integer START_CYCLE = 4;

  wire clkd = seq_in[0];

  reg [7:0] cycle = 8'd0;
  reg       loadref = 1'b0;
  reg       split = 1'b0;
  reg       step = 1'b0;
  reg       accept = 1'b0;
  reg       reject = 1'b0;
  reg       bload = 1'b0;
  reg       ax = 1'b0;
  reg       meter = 1'b0;

  assign seq_out = {loadref, split, step, accept, reject, bload, ax, meter};

  integer position;
  reg     accepting;

  always @(posedge clkd) begin
    cycle <= cycle + 8'd1;
    position  = cycle - START_CYCLE;
    accepting = position >= PASS_CYCLES;
    if (accepting) position = position - PASS_CYCLES;

    loadref <= 1'b0;
    split   <= 1'b0;
    step    <= 1'b0;
    accept  <= 1'b0;
    reject  <= 1'b0;
    bload   <= 1'b0;
    ax      <= 1'b0;
    meter   <= 1'b0;

    case (cycle)
      8'd1: loadref <= 1'b1;
      8'd2: begin
        split <= 1'b1;
        bload <= 1'b1;
      end
      8'd3: step <= 1'b1;
      default: ;
    endcase

    if (cycle >= START_CYCLE && cycle < START_CYCLE + 2 * PASS_CYCLES) begin
      if (position == 0) loadref <= 1'b1;
      else if (position == 1) begin
        bload <= 1'b1;
        split <= 1'b1;
      end else if (position[0] == 1'b0) begin
        step  <= 1'b1;
        ax    <= 1'b1;
        meter <= 1'b1;
      end else begin
        accept <= accepting;
        reject <= !accepting;
        split  <= 1'b1;
      end
    end
  end

endmodule
