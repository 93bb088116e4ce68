// Conversion control of ratrim: offset trim, code replay, ratio conversion and angle table.
`timescale 1ns / 1ps

module ratrim_fsm (
  input  logic       clkd,
  input  logic       rst_n,
  input  logic       mode,
  input  logic       start,
  input  logic [1:0] test,
  input  logic [8:0] trim1,
  input  logic [8:0] trim2,
  input  logic       cmp,

  output logic       split,
  output logic       step,
  output logic       loadref,
  output logic       loadsb,
  output logic       accept,
  output logic       reject,
  output logic       bload,
  output logic       bout,
  output logic       ax,
  output logic       rd,
  output logic       atb,
  output logic       pin_1,
  output logic       sfb_1,
  output logic       gfs_1,
  output logic       ssb1_1,
  output logic       ssb2_1,
  output logic       gsb1_1,
  output logic       gsb2_1,
  output logic       pin_2,
  output logic       sfb_2,
  output logic       gfs_2,
  output logic       ssb1_2,
  output logic       ssb2_2,
  output logic       gsb1_2,
  output logic       gsb2_2,
  output logic       sbpark,

  output logic       done,
  output logic [6:0] angle,
  output logic       trim_sdo
);

  `include "ratrim_angle_table.svh"

  // LINE SETS
  typedef struct packed {
    logic pin;
    logic sfb;
    logic gfs;
    logic ssb1;
    logic ssb2;
    logic gsb1;
    logic gsb2;
  } channel_lines_t;

  typedef struct packed {
    logic           split;
    logic           step;
    logic           loadref;
    logic           loadsb;
    logic           accept;
    logic           reject;
    logic           bload;
    logic           bout;
    logic           ax;
    logic           rd;
    logic           atb;
    channel_lines_t channel1;
    channel_lines_t channel2;
    logic           sbpark;
  } lines_t;

  typedef enum logic [2:0] {
    IDLE,
    PRIME,
    CHANNEL,
    SHIFT,
    RATIO
  } stage_t;

  localparam logic [4:0] LAST_PRIME_CYCLE   = 5'd5;
  localparam logic [4:0] LAST_TRIM_CYCLE    = 5'd20;
  localparam logic [4:0] LAST_REPLAY_CYCLE  = 5'd22;
  localparam logic [4:0] LAST_SHIFT_CYCLE   = 5'd17;
  localparam logic [4:0] LAST_RATIO_CYCLE   = 5'd14;

  // STATE
  stage_t     stage_q, stage_d;
  logic       channel_q, channel_d;        // 0 channel 1, 1 channel 2
  logic [4:0] cycle_q, cycle_d;
  logic       trim_run_q, trim_run_d;
  logic [8:0] code1_q, code1_d;            // trim register, sign in bit 8
  logic [8:0] code2_q, code2_d;
  logic       sign_mismatch_q, sign_mismatch_d;  // replay sign read against the fuse, no action
  logic       raw1_q, raw1_d;
  logic       raw2_q, raw2_d;
  logic       big1_q, big1_d;
  logic [4:0] ratio_q, ratio_d;
  logic       done_q, done_d;
  logic [6:0] angle_q, angle_d;
  logic       sdo_q, sdo_d;
  lines_t     lines_q, lines_d;
  logic       cmp_q;                       // the one flop that takes the comparator
  logic       decide_q, decide_d;          // accept or reject from cmp_q
  logic       pick2_q, pick2_d;            // channel 2 read polarity from cmp_q
  logic       large_q, large_d;            // load the larger channel, chosen by cmp_q

  logic [8:0] code_q;
  logic [3:0] trim_bit_sampled;
  logic [2:0] ratio_bit_sampled;
  logic [2:0] octant;
  logic       cos_positive;
  logic       sin_positive;

  assign code_q            = channel_q ? code2_q : code1_q;
  assign trim_bit_sampled  = 4'd10 - 4'(cycle_q[4:1]);
  assign ratio_bit_sampled = 3'd7 - 3'(cycle_q[4:1]);

  // OCTANT FROM SIGNS
  assign cos_positive = raw1_q ^ code1_q[8];
  assign sin_positive = raw2_q ^ code2_q[8];

  always @(*) begin
    case ({sin_positive, cos_positive})
      2'b11:   octant = big1_q ? 3'd0 : 3'd1;
      2'b10:   octant = big1_q ? 3'd3 : 3'd2;
      2'b00:   octant = big1_q ? 3'd4 : 3'd5;
      default: octant = big1_q ? 3'd7 : 3'd6;
    endcase
  end

  // NEXT STATE
  // Every decision is taken from cmp_q, one cycle after its read. The lines that must follow a
  // read at once are decoded from cmp_q at the outputs.
  always @(*) begin
    stage_d         = stage_q;
    channel_d       = channel_q;
    cycle_d         = cycle_q + 5'd1;
    trim_run_d      = trim_run_q;
    code1_d         = code1_q;
    code2_d         = code2_q;
    sign_mismatch_d = sign_mismatch_q;
    raw1_d          = raw1_q;
    raw2_d          = raw2_q;
    big1_d          = big1_q;
    ratio_d         = ratio_q;
    done_d          = done_q;
    angle_d         = angle_q;

    case (stage_q)
      IDLE: begin
        cycle_d = '0;
        if (start) begin
          stage_d         = CHANNEL;
          if (mode) stage_d = PRIME;
          channel_d       = 1'b0;
          trim_run_d      = mode;
          code1_d         = mode ? '0 : trim1;
          code2_d         = mode ? '0 : trim2;
          sign_mismatch_d = 1'b0;
          done_d          = 1'b0;
        end
      end

      PRIME: begin
        if (cycle_q == LAST_PRIME_CYCLE) begin
          stage_d = CHANNEL;
          cycle_d = '0;
        end
      end

      CHANNEL: begin
        if (cycle_q == 5'd3) begin
          if (trim_run_q) begin
            if (channel_q) code2_d[8] = cmp_q;
            else           code1_d[8] = cmp_q;
          end else if (cmp_q != code_q[8]) begin
            sign_mismatch_d = 1'b1;
          end
        end

        if (trim_run_q && !cycle_q[0] && cycle_q >= 5'd6 && cycle_q <= 5'd20) begin
          if (channel_q) code2_d[trim_bit_sampled] = cmp_q;
          else           code1_d[trim_bit_sampled] = cmp_q;
        end

        if (cycle_q == (trim_run_q ? LAST_TRIM_CYCLE : LAST_REPLAY_CYCLE)) begin
          cycle_d   = '0;
          channel_d = ~channel_q;
          if (channel_q && trim_run_q) stage_d = SHIFT;
          if (channel_q && !trim_run_q) stage_d = RATIO;
        end
      end

      SHIFT: begin
        if (cycle_q == LAST_SHIFT_CYCLE) begin
          stage_d = IDLE;
          cycle_d = '0;
          done_d  = 1'b1;
        end
      end

      RATIO: begin
        case (cycle_q)
          5'd1:    raw1_d = cmp_q;
          5'd2:    raw2_d = cmp_q;
          5'd3:    big1_d = cmp_q;
          default: if (!cycle_q[0] && cycle_q >= 5'd6) ratio_d[ratio_bit_sampled] = cmp_q;
        endcase

        if (cycle_q == LAST_RATIO_CYCLE) begin
          stage_d = IDLE;
          cycle_d = '0;
          done_d  = 1'b1;
          angle_d = {octant, 4'd0} + 7'(octant[0] ? angle_reverse(ratio_d) : angle_forward(ratio_d));
        end
      end

      default: stage_d = IDLE;
    endcase
  end

  // LINES OF THE CYCLE THAT STARTS
  // Decoded from the next state, so every line leaves a flip-flop and changes
  // only at the clkd edge, inside the non-overlap gap.
  channel_lines_t copier_lines;
  channel_lines_t small_lines;
  logic [8:0]     code_d;
  logic [17:0]    shift_word;

  assign code_d     = channel_d ? code2_d : code1_d;
  assign shift_word = {code1_q, code2_q};

  always @(*) begin
    lines_d      = '0;
    decide_d     = 1'b0;
    pick2_d      = 1'b0;
    large_d      = 1'b0;
    copier_lines = '0;
    small_lines  = '0;
    sdo_d        = 1'b0;

    case (stage_d)
      IDLE: begin
        if (stage_q == IDLE) begin
          case (test)
            2'd1: begin lines_d.atb = 1'b1; lines_d.channel1.ssb1 = 1'b1; end
            2'd2: begin lines_d.atb = 1'b1; lines_d.channel2.ssb1 = 1'b1; end
            2'd3: begin lines_d.atb = 1'b1; lines_d.bout = 1'b1; end
            default: ;
          endcase
        end
      end

      // Trim priming. Every storage gate starts discharged after power-up, and the
      // first samples from 0 V kick the bias lines. Both S copiers sample their pins
      // and every other copier samples once here, so the trim's own samples start
      // from held gates and settled bias, as in every later conversion.
      PRIME: begin
        lines_d.channel1.pin = 1'b1;
        lines_d.channel2.pin = 1'b1;
        case (cycle_d)
          5'd0: begin
            lines_d.loadref       = 1'b1;
            lines_d.channel1.gfs  = 1'b1;
            lines_d.channel1.gsb1 = 1'b1;
          end
          5'd1: begin
            lines_d.split = 1'b1;
            lines_d.bload = 1'b1;
          end
          5'd2: begin
            lines_d.step          = 1'b1;
            lines_d.channel2.gfs  = 1'b1;
            lines_d.channel2.gsb1 = 1'b1;
          end
          default: ;
        endcase
      end

      CHANNEL: begin
        if (cycle_d <= 5'd2) copier_lines.pin = 1'b1;

        // Copier warm-up. Every copier samples once here (G and B on the idle
        // sbus), so trim and replay start from the same held gates.
        if (cycle_d == 5'd0) begin
          lines_d.loadref   = 1'b1;
          copier_lines.gfs  = 1'b1;
          copier_lines.gsb1 = 1'b1;
        end

        if (cycle_d == 5'd1) begin
          lines_d.split = 1'b1;
          lines_d.bload = 1'b1;
        end

        if (cycle_d == 5'd2) begin
          lines_d.step      = 1'b1;
          copier_lines.ssb2 = 1'b1;
          lines_d.rd        = 1'b1;
        end

        if (cycle_d == 5'd3 || cycle_d == 5'd22) begin
          copier_lines.gfs  = 1'b1;
          copier_lines.ssb1 = 1'b1;
          copier_lines.gsb1 = 1'b1;
          lines_d.loadref   = (cycle_d == 5'd3);
        end

        if (cycle_d == 5'd4) begin
          lines_d.bload = 1'b1;
          lines_d.split = 1'b1;
          if (code_d[8]) copier_lines.ssb1 = 1'b1;
          else           copier_lines.gsb1 = 1'b1;
        end

        if (cycle_d >= 5'd5 && cycle_d <= 5'd20) begin
          if (cycle_d[0]) begin
            lines_d.step = 1'b1;
            lines_d.ax   = 1'b1;
            lines_d.rd   = 1'b1;
          end else begin
            lines_d.split = 1'b1;
            if (trim_run_d) begin
              decide_d = 1'b1;
            end else begin
              lines_d.accept = code_d[4'd10 - 4'(cycle_d[4:1])];
              lines_d.reject = ~code_d[4'd10 - 4'(cycle_d[4:1])];
            end
          end
        end

        if (cycle_d == 5'd21) begin
          lines_d.bout      = 1'b1;
          copier_lines.ssb1 = 1'b1;
          copier_lines.sfb  = 1'b1;
        end

        if (channel_d) lines_d.channel2 = copier_lines;
        else           lines_d.channel1 = copier_lines;
      end

      SHIFT: sdo_d = shift_word[5'd17 - cycle_d];

      RATIO: begin
        case (cycle_d)
          5'd0: begin
            lines_d.rd            = 1'b1;
            lines_d.channel1.ssb2 = 1'b1;
          end
          5'd1: begin
            lines_d.rd            = 1'b1;
            lines_d.channel2.ssb2 = 1'b1;
          end
          5'd2: begin
            lines_d.rd            = 1'b1;
            lines_d.channel1.ssb2 = raw1_d;
            lines_d.channel1.gsb2 = ~raw1_d;
            pick2_d               = 1'b1;
          end
          5'd3: begin
            lines_d.loadsb = 1'b1;
            large_d        = 1'b1;
          end
          5'd4: begin
            small_lines.ssb1 = big1_d ? raw2_d : raw1_d;
            small_lines.gsb1 = big1_d ? ~raw2_d : ~raw1_d;
            lines_d.bload    = 1'b1;
            lines_d.split    = 1'b1;
            if (big1_d) lines_d.channel2 = small_lines;
            else        lines_d.channel1 = small_lines;
          end
          default: begin
            if (cycle_d[0]) begin
              lines_d.step = 1'b1;
              lines_d.ax   = 1'b1;
              lines_d.rd   = 1'b1;
            end else begin
              lines_d.split = 1'b1;
              decide_d      = 1'b1;
            end
          end
        endcase
      end

      default: ;
    endcase

    // sbus park in a free p1
    lines_d.sbpark = ~(lines_d.loadsb | lines_d.bload | lines_d.bout | lines_d.atb |
                       lines_d.channel1.ssb1 | lines_d.channel1.gsb1 |
                       lines_d.channel2.ssb1 | lines_d.channel2.gsb1);
  end

  // REGISTERS
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) begin
      stage_q         <= IDLE;
      channel_q       <= 1'b0;
      cycle_q         <= '0;
      trim_run_q      <= 1'b0;
      code1_q         <= '0;
      code2_q         <= '0;
      sign_mismatch_q <= 1'b0;
      raw1_q          <= 1'b0;
      raw2_q          <= 1'b0;
      big1_q          <= 1'b0;
      ratio_q         <= '0;
      done_q          <= 1'b0;
      angle_q         <= '0;
      sdo_q           <= 1'b0;
      lines_q         <= '0;
      cmp_q           <= 1'b0;
      decide_q        <= 1'b0;
      pick2_q         <= 1'b0;
      large_q         <= 1'b0;
    end else begin
      stage_q         <= stage_d;
      channel_q       <= channel_d;
      cycle_q         <= cycle_d;
      trim_run_q      <= trim_run_d;
      code1_q         <= code1_d;
      code2_q         <= code2_d;
      sign_mismatch_q <= sign_mismatch_d;
      raw1_q          <= raw1_d;
      raw2_q          <= raw2_d;
      big1_q          <= big1_d;
      ratio_q         <= ratio_d;
      done_q          <= done_d;
      angle_q         <= angle_d;
      sdo_q           <= sdo_d;
      lines_q         <= lines_d;
      cmp_q           <= cmp;
      decide_q        <= decide_d;
      pick2_q         <= pick2_d;
      large_q         <= large_d;
    end
  end

  // OUTPUTS
  // The lines decoded from cmp_q change with it at the clkd edge, as the registered ones do.
  channel_lines_t channel1_lines;
  channel_lines_t channel2_lines;

  always @(*) begin
    channel1_lines = lines_q.channel1;
    channel2_lines = lines_q.channel2;
    channel1_lines.ssb1 |= large_q & cmp_q & raw1_q;
    channel1_lines.gsb1 |= large_q & cmp_q & ~raw1_q;
    channel2_lines.ssb1 |= large_q & ~cmp_q & raw2_q;
    channel2_lines.gsb1 |= large_q & ~cmp_q & ~raw2_q;
    channel2_lines.gsb2 |= pick2_q & cmp_q;
    channel2_lines.ssb2 |= pick2_q & ~cmp_q;
  end

  assign {split, step, loadref, loadsb, bload, bout, ax, rd, atb} =
      {lines_q.split, lines_q.step, lines_q.loadref, lines_q.loadsb, lines_q.bload,
       lines_q.bout, lines_q.ax, lines_q.rd, lines_q.atb};
  assign accept = lines_q.accept | (decide_q & cmp_q);
  assign reject = lines_q.reject | (decide_q & ~cmp_q);
  assign {pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1} = channel1_lines;
  assign {pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2} = channel2_lines;
  assign sbpark = lines_q.sbpark;

  assign done     = done_q;
  assign angle    = angle_q;
  assign trim_sdo = sdo_q;

endmodule
