`timescale 1ns/1ps

// Calibration FSM testbench at one pass count
module cal_fsm_bench #(
  parameter integer PASSES = 1
);

  localparam realtime CLK_PERIOD = 10.0;

  // Budgeted calibration time: 1.2 us for one pass, 3.1 us for three
  localparam realtime CAL_TIME_MAX = 1200.0 + 950.0 * (PASSES - 1);

  // Misalignment up to which every leak phase must reach 20 dB
  localparam real ALIGN_LIMIT = (PASSES == 1) ? 5.0 : (PASSES == 2) ? 20.0 : 28.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp_i, cmp_q;
  logic [5:0] code_i, code_q;
  logic       half, cmp_clk, busy, done, sat_i, sat_q, fail;

  cal_fsm #(.PASSES(PASSES)) dut (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cmp_i(cmp_i), .cmp_q(cmp_q),
    .code_i(code_i), .code_q(code_q), .half(half), .cmp_clk(cmp_clk),
    .busy(busy), .done(done), .sat_i(sat_i), .sat_q(sat_q), .fail(fail)
  );

  // Resolve near the end of cmp_clk's high cycle, the slowest decision
  // that still reaches the latch
  frontend_lin #(.DECISION_DELAY(0.9 * CLK_PERIOD)) frontend (
    .code_i(code_i), .code_q(code_q), .half(half), .cmp_clk(cmp_clk),
    .cmp_i(cmp_i), .cmp_q(cmp_q)
  );

  // Run the clock only while this bench is under test
  bit active = 1'b0;
  always #(CLK_PERIOD / 2) if (active) clk = ~clk;

  string   case_name;
  int      failures = 0;
  int      checks = 0;
  int      misses = 0;
  int      expected_misses = 0;
  int      decision_index = 0;
  int      half_errors = 0;
  int      start_errors = 0;
  realtime cal_time;
  realtime first_cal_time;
  realtime busy_time;
  realtime done_time;
  realtime first_compare;
  real     worst_settle_error = 0.0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL passes=%0d %s: %s", PASSES, case_name, what);
    end
  endtask

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Trial pattern: sign decisions without half, magnitude trials with it
  always @(posedge cmp_clk) begin
    if (half !== (decision_index % 6 != 0))
      half_errors++;
    if (decision_index == 0)
      first_compare = $realtime;
    decision_index++;
  end

  always @(negedge clk)
    if (!busy && half !== 1'b0)
      half_errors++;

  // Codes stay at zero through the start wait
  always @(negedge clk)
    if (busy === 1'b1 && decision_index == 0 && {code_i, code_q, half} !== 13'd0)
      start_errors++;

  always @(posedge busy) busy_time = $realtime;
  always @(posedge done) done_time = $realtime;

  // Run one calibration from a rising cal_en, optionally with a second
  // edge while busy, which must be ignored
  task automatic calibrate(input int retrigger_cycle = 0);
    realtime start_time;
    realtime start_wait;
    int cycles;

    @(negedge clk);
    frontend.clear_stats();
    decision_index = 0;
    start_errors = 0;
    cal_en = 1'b1;
    start_time = $realtime;

    cycles = 0;
    while (busy !== 1'b1 && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
    check(busy === 1'b1, "busy never rose after cal_en");

    cycles = 0;
    while (busy === 1'b1 && cycles < 500 * PASSES) begin
      @(negedge clk);
      cycles++;
      if (retrigger_cycle > 0 && cycles == retrigger_cycle)
        cal_en = 1'b0;
      if (retrigger_cycle > 0 && cycles == retrigger_cycle + 3)
        cal_en = 1'b1;
    end
    cal_time = done_time - start_time;
    start_wait = first_compare - busy_time;
    check(busy === 1'b0, $sformatf("busy still high after %0d cycles", 500 * PASSES));
    check(done === 1'b1, "done not raised");
    check(cal_time <= CAL_TIME_MAX, $sformatf("calibration took %0.0f ns", cal_time));
    check(decision_index == 12 * PASSES,
          $sformatf("%0d decisions instead of %0d", decision_index, 12 * PASSES));
    check(start_wait >= dut.START_CYCLES * CLK_PERIOD - 0.001,
          $sformatf("first comparison %0.1f ns after busy", start_wait));
    check(start_errors == 0, "codes or half not at zero in the start wait");
    check(frontend.settle_error_max < 0.25,
          $sformatf("a decision saw %0.3f LSB of settling error", frontend.settle_error_max));
    if (frontend.settle_error_max > worst_settle_error)
      worst_settle_error = frontend.settle_error_max;

    // A held cal_en must not start another calibration
    repeat (3) @(negedge clk);
    check(busy === 1'b0 && done === 1'b1, "calibration restarted on a held cal_en");
    check(half_errors == 0, $sformatf("half wrong at %0d decisions or idle cycles", half_errors));
    half_errors = 0;
    cal_en = 1'b0;
  endtask

  // Nearest code, or the right saturated code outside the range
  task automatic check_axis(input string axis_name, input real leak,
                            input logic [5:0] code, input logic sat, input real residue);
    if (leak > 31.5)
      check(code === 6'b111111,
            $sformatf("%s code %0d, expected -31", axis_name, signed_code(code)));
    else if (leak < -31.5)
      check(code === 6'b011111,
            $sformatf("%s code %0d, expected +31", axis_name, signed_code(code)));
    else
      check(magnitude(residue) <= 0.5 + 1.0e-9,
            $sformatf("%s code %0d leaves %0.3f LSB", axis_name, signed_code(code), residue));
    check(sat === (code[4:0] == 5'd31), $sformatf("sat_%s is %b at code %0d",
          axis_name, sat, signed_code(code)));
  endtask

  task automatic check_null(input real leak_i, input real leak_q);
    bit both_out;
    both_out = magnitude(leak_i) > 31.5 && magnitude(leak_q) > 31.5;
    if (both_out) begin
      check(fail === 1'b1, "fail not raised with both axes saturated");
      check(code_i === 6'd0 && code_q === 6'd0, "codes not parked at zero");
      check(sat_i === 1'b1 && sat_q === 1'b1, "sat_i and sat_q not both raised");
      return;
    end
    check(fail === 1'b0, "fail raised");
    check_axis("i", leak_i, code_i, sat_i, frontend.residue(1'b0));
    check_axis("q", leak_q, code_q, sat_q, frontend.residue(1'b1));
  endtask

  task automatic run_case(input string name, input real leak_i, input real leak_q);
    case_name = name;
    frontend.leak_i = leak_i;
    frontend.leak_q = leak_q;
    calibrate();
    check_null(leak_i, leak_q);
  endtask

  // Sweep one axis over +-32 LSB in 0.1 LSB steps
  task automatic sweep(input bit axis, input real other_leak);
    int failed_before;
    real leak;
    failed_before = failures;
    for (int k = -320; k <= 320; k++) begin
      leak = k / 10.0;
      if (axis)
        run_case($sformatf("sweep q, leak %0.1f %0.1f LSB", other_leak, leak), other_leak, leak);
      else
        run_case($sformatf("sweep i, leak %0.1f %0.1f LSB", leak, other_leak), leak, other_leak);
    end
    $display("sweep %s with the other axis at %0.1f LSB: %0d failed checks",
             axis ? "q" : "i", other_leak, failures - failed_before);
  endtask

  // Reset a calibration part way and then run a full one
  task automatic reset_case(input string name, input int reset_cycle);
    logic [5:0] code_before;
    case_name = name;
    frontend.leak_i = 23.7;
    frontend.leak_q = -17.1;

    @(negedge clk);
    cal_en = 1'b1;
    repeat (reset_cycle) @(negedge clk);
    cal_en = 1'b0;
    code_before = code_i | code_q;
    check(busy === 1'b1 && code_before !== 6'd0, "search not under way before reset");

    // Reset away from a clock edge to test the asynchronous path
    @(posedge clk);
    #(CLK_PERIOD / 5) rst_n = 1'b0;
    #(CLK_PERIOD / 10);
    check({code_i, code_q, half, cmp_clk, busy, done, sat_i, sat_q, fail} === 19'd0,
          "outputs not all zero during reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    check({code_i, code_q, half, cmp_clk, busy, done, sat_i, sat_q, fail} === 19'd0,
          "not idle after reset");

    calibrate();
    check_null(23.7, -17.1);
  endtask

  // Misaligned canceller: cancellation against the expectation
  task automatic misaligned_case(input real misalign, input real phase, input real range);
    real cancel;
    bit must_reach;

    case_name = $sformatf("misalign %0.0f deg, phase %0.0f deg, range %0.2f", misalign, phase, range);
    frontend.set_ideal();
    frontend.set_misalignment(misalign);
    frontend.set_leak(range, phase);
    calibrate();
    cancel = frontend.cancellation_db();
    must_reach = magnitude(misalign) <= ALIGN_LIMIT;

    if (cancel < 20.0) begin
      misses++;
      if (!must_reach)
        expected_misses++;
      $display("miss: passes=%0d misalign=%0.0f phase=%0.0f range=%0.2f cancel_db=%0.1f expected=%s",
               PASSES, misalign, phase, range, cancel, must_reach ? "no" : "yes");
    end
    if (must_reach)
      check(cancel >= 20.0, $sformatf("%0.1f dB, codes %0d %0d", cancel,
            signed_code(code_i), signed_code(code_q)));

    // Check the flags of the last pass, which an earlier saturated pass must not leave behind
    check(fail === 1'b0, "fail raised");
    check(sat_i === (code_i[4:0] == 5'd31) && sat_q === (code_q[4:0] == 5'd31),
          $sformatf("sat flags %b %b at codes %0d %0d", sat_i, sat_q,
                    signed_code(code_i), signed_code(code_q)));
  endtask

  task automatic misalignment_grid;
    real angles [7] = '{0.0, 2.0, -2.0, 10.0, -10.0, 20.0, -20.0};
    real ranges [2] = '{0.75, 1.0};
    int failed_before;
    failed_before = failures;
    foreach (angles[a])
      foreach (ranges[r])
        for (int k = 0; k < 8; k++)
          misaligned_case(angles[a], 45.0 * k, ranges[r]);
    frontend.set_ideal();
    $display("misalignment grid: %0d misses, %0d expected, %0d failed checks",
             misses, expected_misses, failures - failed_before);
  endtask

  // Run later passes near 135 and 315 degrees, where a sign trial at the
  // code in place would pick the wrong sign and leave both codes at zero
  task automatic later_pass_cases;
    real angles [2] = '{2.0, -2.0};
    real ranges [2] = '{0.75, 1.0};
    real phase, cancel;
    int failed_before;
    failed_before = failures;
    foreach (angles[a])
      foreach (ranges[r])
        for (int centre = 135; centre <= 315; centre += 180)
          for (int offset = -5; offset <= 5; offset++) begin
            phase = centre + offset;
            case_name = $sformatf("later pass, misalign %0.0f deg, phase %0.0f deg, range %0.2f",
                                  angles[a], phase, ranges[r]);
            frontend.set_ideal();
            frontend.set_misalignment(angles[a]);
            frontend.set_leak(ranges[r], phase);
            calibrate();
            cancel = frontend.cancellation_db();
            check(fail === 1'b0, "fail raised");
            check(code_i[4:0] != 5'd0 || code_q[4:0] != 5'd0, "both codes at zero");
            check(cancel >= 20.0, $sformatf("%0.1f dB, codes %0d %0d", cancel,
                  signed_code(code_i), signed_code(code_q)));
          end
    frontend.set_ideal();
    $display("later passes at 135 and 315 degrees: %0d failed checks", failures - failed_before);
  endtask

  task automatic run_all;
    int failed_before;
    int axis_cycles;
    int search_cycles;
    int q_search_cycles;
    int first_pass_cycles;
    int later_pass_cycles;

    active = 1'b1;
    // Cycles from cal_en: two synchroniser stages and the start, the start wait, the
    // sign decision, then one axis's five trials, each a settling count and a compare
    axis_cycles = 0;
    for (int s = 0; s < 5; s++)
      axis_cycles += ((dut.DECISION_CYCLES - s > dut.MIN_DECISION_CYCLES)
                      ? dut.DECISION_CYCLES - s : dut.MIN_DECISION_CYCLES) + 1;
    search_cycles = 3 + dut.START_CYCLES + 1 + axis_cycles / 2;
    q_search_cycles = 3 + dut.START_CYCLES + 1 + axis_cycles + dut.MIN_DECISION_CYCLES + 1 + axis_cycles / 2;
    first_pass_cycles = 3 + dut.START_CYCLES + 1 + axis_cycles + dut.MIN_DECISION_CYCLES + 1 + axis_cycles;
    later_pass_cycles = 2 * (dut.DECISION_CYCLES + 1 + axis_cycles);

    case_name = "power-up";
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check({code_i, code_q, half, cmp_clk, busy, done, sat_i, sat_q, fail} === 19'd0,
          "not idle after power-up reset");

    $display("calibrating once, passes = %0d", PASSES);
    frontend.set_ideal();
    run_case("first calibration", 15.36, 15.36);
    first_cal_time = cal_time;
    $display("calibration takes %0.0f ns from cal_en", cal_time);

    $display("sweeping the i leak");
    sweep(1'b0, -19.6);
    if (PASSES == 1) begin
      sweep(1'b0, -2.3);
      sweep(1'b0, 0.4);
      sweep(1'b0, 26.8);
    end

    $display("sweeping the q leak");
    sweep(1'b1, 14.9);
    if (PASSES == 1) begin
      sweep(1'b1, -27.1);
      sweep(1'b1, -0.4);
      sweep(1'b1, 3.3);
    end

    $display("checking failed calibrations");
    failed_before = failures;
    run_case("both axes out of range", 40.0, -36.5);
    frontend.tx_on = 1'b0;
    frontend.offset_i = 0.0;
    frontend.offset_q = 0.0;
    run_case("transmitter off", 40.0, -36.5);
    frontend.offset_i = 0.3;
    frontend.offset_q = -0.2;
    run_case("transmitter off, offsets +0.3 -0.2 LSB", 40.0, -36.5);
    frontend.offset_i = -0.45;
    frontend.offset_q = 0.35;
    run_case("transmitter off, offsets -0.45 +0.35 LSB", 40.0, -36.5);
    frontend.offset_i = 0.0;
    frontend.offset_q = 0.0;
    frontend.tx_on = 1'b1;
    run_case("calibration after a failed one", 5.6, -9.2);
    $display("failed calibrations: %0d failed checks", failures - failed_before);

    $display("checking reset and restart");
    failed_before = failures;
    reset_case("reset during the first i search", search_cycles);
    reset_case("reset during the first q search", q_search_cycles);
    if (PASSES > 1)
      reset_case("reset during the last i search", first_pass_cycles + (PASSES - 2) * later_pass_cycles
                 + dut.DECISION_CYCLES + 1 + axis_cycles / 2);
    run_case("first of two calibrations", -13.4, 21.7);
    run_case("second of two calibrations", 8.8, -0.6);
    case_name = "cal_en edge while busy";
    frontend.leak_i = -4.6;
    frontend.leak_q = 30.2;
    calibrate(search_cycles);
    check_null(-4.6, 30.2);
    $display("reset and restart: %0d failed checks", failures - failed_before);

    $display("checking misaligned cancellers");
    misalignment_grid();
    if (PASSES > 1)
      later_pass_cases();

    $display("passes=%0d: worst settling error at a decision %0.3f LSB", PASSES, worst_settle_error);
    $display("passes=%0d: %0d checks, %0d failed", PASSES, checks, failures);
    active = 1'b0;
  endtask

endmodule

// Calibration FSM testbench
module cal_fsm_tb;

  cal_fsm_bench #(.PASSES(1)) one_pass ();
  cal_fsm_bench #(.PASSES(2)) two_passes ();
  cal_fsm_bench #(.PASSES(3)) three_passes ();

  // FSM at its own default, read for its pass count only
  logic [5:0] idle_code_i, idle_code_q;
  logic       idle_half, idle_cmp_clk, idle_busy, idle_done, idle_sat_i, idle_sat_q, idle_fail;

  cal_fsm default_fsm (
    .clk(1'b0), .rst_n(1'b0), .cal_en(1'b0), .cmp_i(1'b0), .cmp_q(1'b0),
    .code_i(idle_code_i), .code_q(idle_code_q), .half(idle_half), .cmp_clk(idle_cmp_clk),
    .busy(idle_busy), .done(idle_done), .sat_i(idle_sat_i), .sat_q(idle_sat_q), .fail(idle_fail)
  );

  initial begin
    #100000000;
    $display("FAIL bench timed out");
    $fatal(1);
  end

  initial begin
    int checks, failures, default_passes, default_misses;
    realtime default_time;

    one_pass.run_all();
    two_passes.run_all();
    three_passes.run_all();

    checks = one_pass.checks + two_passes.checks + three_passes.checks;
    failures = one_pass.failures + two_passes.failures + three_passes.failures;

    $display("cal_time: passes=1 cal_time_us=%0.3f", one_pass.first_cal_time / 1000.0);
    $display("cal_time: passes=2 cal_time_us=%0.3f", two_passes.first_cal_time / 1000.0);
    $display("cal_time: passes=3 cal_time_us=%0.3f", three_passes.first_cal_time / 1000.0);
    $display("misses: passes=1 misses=%0d expected=%0d", one_pass.misses, one_pass.expected_misses);
    $display("misses: passes=2 misses=%0d expected=%0d", two_passes.misses, two_passes.expected_misses);
    $display("misses: passes=3 misses=%0d expected=%0d", three_passes.misses, three_passes.expected_misses);

    // Pick the bench that ran the default pass count
    default_passes = default_fsm.PASSES;
    default_misses = -1;
    case (default_passes)
      1: begin default_time = one_pass.first_cal_time; default_misses = one_pass.misses; end
      2: begin default_time = two_passes.first_cal_time; default_misses = two_passes.misses; end
      3: begin default_time = three_passes.first_cal_time; default_misses = three_passes.misses; end
      default: begin
        failures++;
        $display("FAIL the FSM's default of %0d passes has no bench", default_passes);
      end
    endcase

    // The default must reach 20 dB over the whole misalignment grid, up to 20 degrees, because the
    // radio's transmit chain leaves the replica's phase untrimmed. One pass misses there and its
    // misses are listed above without failing.
    checks++;
    if (default_misses != 0) begin
      failures++;
      $display("FAIL the default of %0d passes misses 20 dB in %0d grid cases", default_passes, default_misses);
    end

    $display("default_passes = %0d", default_passes);
    $display("default_cal_time_us = %0.3f", default_time / 1000.0);
    $display("default_misses = %0d", default_misses);
    $display("one_pass_misses = %0d", one_pass.misses);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
