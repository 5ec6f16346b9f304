`timescale 1ns/1ps

// Linear front-end stand-in
module frontend_lin #(
  parameter realtime DECISION_DELAY = 2.0
) (
  input  logic [5:0] code_i,
  input  logic [5:0] code_q,
  input  logic       half,
  input  logic       cmp_clk,
  output logic       cmp_i,
  output logic       cmp_q
);

  // Canceller bit vectors, index is the bit (I and Q components)
  real bit_i_i [0:4];
  real bit_i_q [0:4];
  real bit_q_i [0:4];
  real bit_q_q [0:4];

  // Half elements
  real half_i_i, half_i_q;
  real half_q_i, half_q_q;

  // Compression per axis: a magnitude n lands at its bit sum over 1 + c n
  real compression_i, compression_q;

  // Leak and comparator-referred offsets
  real leak_i, leak_q;
  real offset_i, offset_q;

  // Full range A_FR in the units of the bit vectors (29.5 LSB puts code 31 at 1.05 A_FR)
  real full_range;

  // Angle of the canceller's axes against the comparators' axes
  real misalignment;

  localparam real PI = 3.14159265358979323846;

  // Transmitter drives both the leak and the replica
  logic tx_on;

  // Settling seen by the comparator
  realtime last_change;
  realtime settle_min;
  integer  decisions;

  // Canceller moves of the last code changes, for the settling error at each decision
  localparam int MOVES = 8;
  realtime move_time [MOVES];
  real     move_i [MOVES];
  real     move_q [MOVES];
  int      move_next;
  real     last_canceller_i, last_canceller_q;
  real     settle_error_max;

  task automatic set_ideal;
    for (int b = 0; b < 5; b++) begin
      bit_i_i[b] = 2.0 ** b;
      bit_i_q[b] = 0.0;
      bit_q_i[b] = 0.0;
      bit_q_q[b] = 2.0 ** b;
    end
    half_i_i = 0.5;
    half_i_q = 0.0;
    half_q_i = 0.0;
    half_q_q = 0.5;
    leak_i   = 0.0;
    leak_q   = 0.0;
    offset_i = 0.0;
    offset_q = 0.0;
    compression_i = 0.0;
    compression_q = 0.0;
    tx_on    = 1'b1;
    full_range   = 29.5;
    misalignment = 0.0;
  endtask

  // Turn the ideal canceller's I and Q vectors by an angle in degrees
  // A positive angle turns the I vector towards the comparators' Q axis.
  task automatic set_misalignment(input real degrees);
    real c, s;
    c = $cos(degrees * PI / 180.0);
    s = $sin(degrees * PI / 180.0);
    for (int b = 0; b < 5; b++) begin
      bit_i_i[b] = (2.0 ** b) * c;
      bit_i_q[b] = (2.0 ** b) * s;
      bit_q_i[b] = -(2.0 ** b) * s;
      bit_q_q[b] = (2.0 ** b) * c;
    end
    half_i_i = 0.5 * c;
    half_i_q = 0.5 * s;
    half_q_i = -0.5 * s;
    half_q_q = 0.5 * c;
    misalignment = degrees;
  endtask

  // Set the leak from its range in A_FR and its phase in degrees
  task automatic set_leak(input real range, input real phase);
    leak_i = range * full_range * $cos(phase * PI / 180.0);
    leak_q = range * full_range * $sin(phase * PI / 180.0);
  endtask

  task automatic clear_stats;
    settle_min = 1.0e9;
    decisions  = 0;
    settle_error_max = 0.0;
  endtask

  // Envelope of the closed loop's normalised step response, the worst of tt, ss_cold and
  // ff_hot (MSB trials of the CI run of 602f0d6): |v(t) - v(settled)| / |step| at t ns after
  // a code change, linear between the measured points and falling with 10 ns beyond 60 ns.
  function automatic real step_envelope(input real t);
    real times [11] = '{0.0, 10.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0};
    real left [11]  = '{1.0, 0.928, 0.517, 0.337, 0.203, 0.112, 0.0555, 0.0258, 0.0135, 0.0046, 0.003};
    if (t >= 60.0)
      return 0.003 * $exp(-(t - 60.0) / 10.0);
    for (int k = 1; k < 11; k++)
      if (t < times[k])
        return left[k - 1] + (left[k] - left[k - 1]) * (t - times[k - 1]) / (times[k] - times[k - 1]);
    return 0.003;
  endfunction

  function automatic real max3(input real a, input real b, input real c);
    real m;
    m = (a > b) ? a : b;
    return (m > c) ? m : c;
  endfunction

  // Settling error of one residue component now, in LSB, from the recorded moves
  function automatic real settle_error(input logic component);
    real sum;
    sum = 0.0;
    for (int k = 0; k < MOVES; k++)
      sum += (component ? move_q[k] : move_i[k]) * step_envelope($realtime - move_time[k]);
    return sum;
  endfunction

  // Canceller vector of one axis, one component
  function automatic real bank(input logic [5:0] code, input logic half_on,
                               input logic axis, input logic component);
    real sum, sign, compression;
    sum  = 0.0;
    sign = code[5] ? -1.0 : 1.0;
    compression = axis ? compression_q : compression_i;
    for (int b = 0; b < 5; b++)
      if (code[b])
        sum += axis ? (component ? bit_q_q[b] : bit_q_i[b])
                    : (component ? bit_i_q[b] : bit_i_i[b]);
    sum *= sign;
    if (half_on)
      sum -= sign * (axis ? (component ? half_q_q : half_q_i)
                          : (component ? half_i_q : half_i_i));
    return sum / (1.0 + compression * code[4:0]);
  endfunction

  // Both banks' vector at the codes and half in place, one component
  function automatic real canceller(input logic component);
    return bank(code_i, half, 1'b0, component) + bank(code_q, half, 1'b1, component);
  endfunction

  function automatic real residue(input logic component);
    return tx_on ? (component ? leak_q : leak_i) + canceller(component) : 0.0;
  endfunction

  // Cancellation in dB at the codes and half in place
  // A residue below 1e-9 of the leak is taken as 180 dB to keep the figure finite.
  function automatic real cancellation_db();
    real leak, left;
    leak = $sqrt(leak_i * leak_i + leak_q * leak_q);
    left = $sqrt(residue(1'b0) ** 2 + residue(1'b1) ** 2);
    if (left <= 1.0e-9 * leak)
      return 180.0;
    return 20.0 * $log10(leak / left);
  endfunction

  initial begin
    set_ideal();
    clear_stats();
    last_change = 0.0;
    move_next = 0;
    last_canceller_i = 0.0;
    last_canceller_q = 0.0;
    for (int k = 0; k < MOVES; k++) begin
      move_time[k] = -1.0e6;
      move_i[k] = 0.0;
      move_q[k] = 0.0;
    end
    cmp_i = 1'b0;
    cmp_q = 1'b0;
  end

  always @(code_i or code_q or half) begin
    real now_i, now_q;
    last_change = $realtime;
    now_i = canceller(1'b0);
    now_q = canceller(1'b1);
    move_time[move_next] = $realtime;
    move_i[move_next] = (now_i > last_canceller_i) ? now_i - last_canceller_i : last_canceller_i - now_i;
    move_q[move_next] = (now_q > last_canceller_q) ? now_q - last_canceller_q : last_canceller_q - now_q;
    move_next = (move_next + 1) % MOVES;
    last_canceller_i = now_i;
    last_canceller_q = now_q;
  end

  // Decide at the rising edge of cmp_clk and hold until the next one
  always @(posedge cmp_clk) begin
    if ($realtime - last_change < settle_min)
      settle_min = $realtime - last_change;
    settle_error_max = max3(settle_error_max, settle_error(1'b0), settle_error(1'b1));
    decisions = decisions + 1;
    cmp_i <= #(DECISION_DELAY) (residue(1'b0) + offset_i > 0.0);
    cmp_q <= #(DECISION_DELAY) (residue(1'b1) + offset_q > 0.0);
  end

endmodule
