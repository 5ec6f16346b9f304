`timescale 1ns/1ps

// One calibration around the stand-in
//
// Plusargs, all optional, any one unit (volts as measured):
//   +full_range=                A_FR (29.5 if not given)
//   +misalign_deg=              ideal canceller turned by this angle
//   +leak_range=  +leak_phase_deg=
//                               leak in A_FR and degrees (0.75 and 45 if only one is given)
//   +leak_i=  +leak_q=          leak at code zero, in place of the range and phase
//   +bit_iB_i=  +bit_iB_q=      I-axis bit B (0 to 4), I and Q components
//   +bit_qB_i=  +bit_qB_q=      Q-axis bit B (0 to 4), I and Q components
//   +half_i_i=  +half_i_q=      I-axis half element, I and Q components
//   +half_q_i=  +half_q_q=      Q-axis half element, I and Q components
//   +compression_i=  +compression_q=
//                               c of the law n / (1 + c n) on each axis (0 if not given)
//   +offset_i=  +offset_q=      offsets at the comparator inputs
//   +tx_off                     transmitter off
// Missing values take the ideal canceller in LSB with no leak or offset.
// Bit vectors and half elements given here replace those of +misalign_deg.
// The FSM runs its own default number of passes unless PASSES is set at
// compile time (iverilog -Pcal_search_tb.PASSES=3).
module cal_search_tb #(
  parameter integer PASSES = 0
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp_i, cmp_q;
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

  frontend_lin frontend (
    .code_i(code_i), .code_q(code_q), .half(half), .cmp_clk(cmp_clk),
    .cmp_i(cmp_i), .cmp_q(cmp_q)
  );

  always #5 clk = ~clk;

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  task automatic read_value(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      value = given;
  endtask

  initial begin
    realtime start_time;
    int cycles;
    real misalign, range, phase;

    // Load the stand-in after its own defaults
    #0;
    read_value("full_range", frontend.full_range);
    if ($value$plusargs("misalign_deg=%f", misalign))
      frontend.set_misalignment(misalign);

    range = 0.75;
    phase = 45.0;
    if ($value$plusargs("leak_range=%f", range) | $value$plusargs("leak_phase_deg=%f", phase))
      frontend.set_leak(range, phase);

    read_value("leak_i", frontend.leak_i);
    read_value("leak_q", frontend.leak_q);
    for (int b = 0; b < 5; b++) begin
      read_value($sformatf("bit_i%0d_i", b), frontend.bit_i_i[b]);
      read_value($sformatf("bit_i%0d_q", b), frontend.bit_i_q[b]);
      read_value($sformatf("bit_q%0d_i", b), frontend.bit_q_i[b]);
      read_value($sformatf("bit_q%0d_q", b), frontend.bit_q_q[b]);
    end
    read_value("half_i_i", frontend.half_i_i);
    read_value("half_i_q", frontend.half_i_q);
    read_value("half_q_i", frontend.half_q_i);
    read_value("half_q_q", frontend.half_q_q);
    read_value("compression_i", frontend.compression_i);
    read_value("compression_q", frontend.compression_q);
    read_value("offset_i", frontend.offset_i);
    read_value("offset_q", frontend.offset_q);
    if ($test$plusargs("tx_off"))
      frontend.tx_on = 1'b0;

    // Calibrate
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    cal_en = 1'b1;
    start_time = $realtime;
    cycles = 0;
    while (!done && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end

    $display("code_i = %0d", signed_code(code_i));
    $display("code_q = %0d", signed_code(code_q));
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("sat_i = %0d", sat_i);
    $display("sat_q = %0d", sat_q);
    $display("cal_time_ns = %0.0f", $realtime - start_time);
    $display("passes = %0d", fsm.dut.PASSES);
    if (done !== 1'b1)
      $fatal(1, "calibration did not finish");
    $finish(0);
  end

endmodule
