`timescale 1ns/1ps

// Calibration FSM reset test
// PASSES = 0 leaves the FSM at its own default.
module cal_fsm_reset_tb #(
  parameter integer PASSES = 0
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp_i = 1'b0;
  logic       cmp_q = 1'b1;
  logic [5:0] code_i, code_q;
  logic       half, cmp_clk, busy, done, sat_i, sat_q, fail;

  if (PASSES > 0) begin : fsm
    cal_fsm #(.PASSES(PASSES)) dut (
      .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cmp_i(cmp_i), .cmp_q(cmp_q),
      .code_i(code_i), .code_q(code_q), .half(half), .cmp_clk(cmp_clk),
      .busy(busy), .done(done), .sat_i(sat_i), .sat_q(sat_q), .fail(fail)
    );
  end else begin : fsm
    cal_fsm dut (
      .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cmp_i(cmp_i), .cmp_q(cmp_q),
      .code_i(code_i), .code_q(code_q), .half(half), .cmp_clk(cmp_clk),
      .busy(busy), .done(done), .sat_i(sat_i), .sat_q(sat_q), .fail(fail)
    );
  end

  always #5 clk = ~clk;

  int unknowns = 0;

  // Count unknown output bits
  task automatic count_unknowns(input string when);
    logic [18:0] outputs;
    int found;
    outputs = {code_i, code_q, half, cmp_clk, busy, done, sat_i, sat_q, fail};
    found = 0;
    for (int b = 0; b < 19; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz)
        found++;
    $display("%s: %0d unknown output bits (%b)", when, found, outputs);
    unknowns += found;
  endtask

  initial begin
    int passes;
    passes = fsm.dut.PASSES;
    if (PASSES > 0)
      $display("reset test, passes = %0d", passes);
    else
      $display("reset test, passes = %0d, the FSM's default", passes);

    // Clock the flops from their unknown power-up state first
    repeat (3) @(negedge clk);

    // Assert reset between clock edges
    #2 rst_n = 1'b0;
    #1 count_unknowns("reset asserted, no clock edge yet");
    repeat (2) @(negedge clk);
    count_unknowns("reset held for two cycles");

    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    count_unknowns("four cycles after release");

    // Run a whole calibration and look for unknowns at every cycle
    cal_en = 1'b1;
    for (int cycle = 0; cycle < 500 * passes && done !== 1'b1; cycle++) begin
      @(negedge clk);
      if ((^{code_i, code_q, half, cmp_clk, busy, done, sat_i, sat_q, fail}) === 1'bx)
        count_unknowns($sformatf("calibration cycle %0d", cycle));
    end
    count_unknowns("end of calibration");

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "unknown outputs after reset, passes = %0d", passes);
    if (done !== 1'b1)
      $fatal(1, "calibration after reset did not finish, passes = %0d", passes);
    $finish(0);
  end

endmodule
