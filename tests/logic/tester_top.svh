// BENCH TOP
logic clk  = 1'b0;
logic clkd = 1'b0;
logic cmp  = 1'b0;

wire [25:0] fsm_lines;
wire [8:0]  fsm_state;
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
wire       done     = fsm_state[8];

ratrim_bench_cosim top (
  .fsm_in     ({clkd, rst_n, mode, start, test, trim1, trim2, cmp}),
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

always @(posedge clk) begin
  #CLKD_NS clkd = 1'b1;
  #1000 clkd = 1'b0;
end

// Comparator answers at random
integer seed = SEED;

always @(posedge clkd) #10 cmp = $random(seed);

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
