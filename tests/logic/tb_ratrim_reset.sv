// Reset test of ratrim_fsm: no unknown or floating output once rst_n has been low.
`timescale 1ns / 1ps

module tb_ratrim_reset;

  localparam real    PERIOD_NS = 5000.0;
  localparam integer SEED      = 7;

  // DUT
  // Inputs start unknown and stay unknown through reset on purpose.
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

  wire [34:0] outputs = {split, step, loadref, loadsb, accept, reject, bload, bout, ax, rd, atb,
                         pin_1, sfb_1, gfs_1, ssb1_1, ssb2_1, gsb1_1, gsb2_1,
                         pin_2, sfb_2, gfs_2, ssb1_2, ssb2_2, gsb1_2, gsb2_2, sbpark,
                         done, angle, trim_sdo};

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

  // sbpark is 0 in reset and otherwise 1 exactly when no p1 line uses sbus.
  // The release counts from the first clkd edge that sees rst_n high, as in
  // the flip-flops, because the bench lets rst_n rise between edges.
  logic released = 1'b0;

  always @(posedge clkd or negedge rst_n) released <= (rst_n === 1'b1);

  task automatic check_park(input string what);
    logic expected;
    expected = released &&
               !(loadsb || bload || bout || atb || ssb1_1 || gsb1_1 || ssb1_2 || gsb1_2);
    check(sbpark === expected, $sformatf("%s: sbpark %b, expected %b", what, sbpark, expected));
  endtask

  // Every output is checked in every clkd cycle, away from the edges.
  always #(PERIOD_NS / 2.0) clkd = ~clkd;

  always @(negedge clkd) begin
    if (watching) begin
      check_known("cycle");
      check_park("cycle");
    end
  end

  // Comparator answers at random in every cycle
  always @(posedge clkd) begin
    #10;
    if (rst_n === 1'b1) cmp = $random(seed);
  end

  task automatic wait_done(input string what);
    integer cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < 200) begin
      @(negedge clkd);
      cycles++;
    end
    check(done === 1'b1, $sformatf("%s ended after %0d cycles", what, cycles));
  endtask

  task automatic launch(input logic run_mode);
    @(negedge clkd);
    mode  = run_mode;
    start = 1'b1;
    @(negedge clkd);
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
    repeat (3) @(negedge clkd);

    // RELEASE INTO IDLE
    mode  = 1'b0;
    start = 1'b0;
    test  = 2'd0;
    trim1 = '0;
    trim2 = '0;
    cmp   = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(negedge clkd);
    check(sbpark === 1'b1, "sbpark in idle after the release");

    // TRIM, CONVERSION, TEST BUS
    launch(1'b1);
    wait_done("trim");
    trim1 = 9'b1_01010101;
    trim2 = 9'b0_10101010;
    launch(1'b0);
    wait_done("conversion");
    for (int select = 1; select < 4; select++) begin
      test = 2'(select);
      repeat (2) @(negedge clkd);
    end
    test = 2'd0;

    // RESET IN THE MIDDLE OF A CONVERSION
    // The reset falls in a parked cycle, so sbpark has to drop without an edge.
    launch(1'b0);
    repeat (30) @(negedge clkd);
    check(sbpark === 1'b1, "sbpark in the cycle that the reset cuts");
    #(PERIOD_NS / 8.0);
    rst_n = 1'b0;
    #1;
    check_known("reset during conversion");
    check(outputs == '0, $sformatf("outputs %b after reset during conversion", outputs));
    repeat (2) @(negedge clkd);
    rst_n = 1'b1;
    repeat (4) @(negedge clkd);
    launch(1'b1);
    wait_done("trim after reset");
    watching = 1'b0;

    $display("reset_unknowns %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
