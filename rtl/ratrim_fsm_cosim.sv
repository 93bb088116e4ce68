// ratrim_fsm behind flat vectors for the ngspice d_cosim model.
`timescale 1ns / 1ps

// ivlng hands a vector port to ngspice most significant bit first, so the
// node lists of the A-card read left to right as these concatenations.
// fsm_in    {clkd, rst_n, mode, start, test[1:0], trim1[8:0], trim2[8:0], cmp}
// fsm_lines {split, step, loadref, loadsb, accept, reject, bload, bout, ax, rd, atb,
//            pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1,
//            pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2, sbpark}
// fsm_state {done, angle[6:0], trim_sdo}
// The outputs take two ports because ivlng carries at most 32 bits in one port
// and ngspice hangs on a wider one. On the A-card they still form one node list,
// fsm_lines first.
module ratrim_fsm_cosim (
  input  logic [24:0] fsm_in,
  output logic [25:0] fsm_lines,
  output logic [8:0]  fsm_state
);

  ratrim_fsm fsm (
    .clkd     (fsm_in[24]),
    .rst_n    (fsm_in[23]),
    .mode     (fsm_in[22]),
    .start    (fsm_in[21]),
    .test     (fsm_in[20:19]),
    .trim1    (fsm_in[18:10]),
    .trim2    (fsm_in[9:1]),
    .cmp      (fsm_in[0]),
    .split    (fsm_lines[25]),
    .step     (fsm_lines[24]),
    .loadref  (fsm_lines[23]),
    .loadsb   (fsm_lines[22]),
    .accept   (fsm_lines[21]),
    .reject   (fsm_lines[20]),
    .bload    (fsm_lines[19]),
    .bout     (fsm_lines[18]),
    .ax       (fsm_lines[17]),
    .rd       (fsm_lines[16]),
    .atb      (fsm_lines[15]),
    .pin_1    (fsm_lines[14]),
    .sfb_1    (fsm_lines[13]),
    .gfs_1    (fsm_lines[12]),
    .ssb1_1   (fsm_lines[11]),
    .ssb2_1   (fsm_lines[10]),
    .gsb1_1   (fsm_lines[9]),
    .gsb2_1   (fsm_lines[8]),
    .pin_2    (fsm_lines[7]),
    .sfb_2    (fsm_lines[6]),
    .gfs_2    (fsm_lines[5]),
    .ssb1_2   (fsm_lines[4]),
    .ssb2_2   (fsm_lines[3]),
    .gsb1_2   (fsm_lines[2]),
    .gsb2_2   (fsm_lines[1]),
    .sbpark   (fsm_lines[0]),
    .done     (fsm_state[8]),
    .angle    (fsm_state[7:1]),
    .trim_sdo (fsm_state[0])
  );

endmodule
