`timescale 1ns/1ps

// Canceller calibration FSM
// Settling, from the closed loop's step response at every corner (Design failures, third cut):
// the output stays within 1/64 of a step from 50 ns and within 1/16 from 40 ns, so a
// move of m LSB has settled to a quarter LSB after 60 ns for m = 16 and after 40 ns
// for m <= 4. Each trial after the MSB trial moves the output half as far as the one
// before it, so each waits a cycle less, down to MIN_DECISION_CYCLES.
module cal_fsm #(
  // transmitter turn-on and the TIA's settling to the sign of the leak
  parameter integer START_CYCLES        = 8,
  // after the MSB trial (15.5 LSB) or an axis's return to zero (up to 31 LSB)
  parameter integer DECISION_CYCLES     = 6,
  // after moves of 4 LSB or less
  parameter integer MIN_DECISION_CYCLES = 4,
  // One pass misses 20 dB once the replica is a few degrees off the LO axis;
  // two hold it up to about 20 degrees, in 1.43 us.
  parameter integer PASSES              = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp_i,
  input  logic       cmp_q,
  output logic [5:0] code_i,
  output logic [5:0] code_q,
  output logic       half,
  output logic       cmp_clk,
  output logic       busy,
  output logic       done,
  output logic       sat_i,
  output logic       sat_q,
  output logic       fail
);

  localparam logic [1:0] IDLE    = 2'd0;
  localparam logic [1:0] SETTLE  = 2'd1;
  localparam logic [1:0] COMPARE = 2'd2;

  // The codes drop to zero when a calibration starts, so START_CYCLES must
  // not be shorter than DECISION_CYCLES.
  localparam integer TIMER_MAX  = (START_CYCLES > DECISION_CYCLES) ? START_CYCLES : DECISION_CYCLES;
  localparam integer TIMER_BITS = (TIMER_MAX > 2) ? $clog2(TIMER_MAX) : 1;
  localparam integer PASS_BITS  = (PASSES > 2) ? $clog2(PASSES) : 1;

  localparam logic [TIMER_BITS-1:0] START_LOAD    = TIMER_BITS'(START_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] DECISION_LOAD = TIMER_BITS'(DECISION_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] MIN_LOAD      = TIMER_BITS'(MIN_DECISION_CYCLES - 1);
  localparam logic [PASS_BITS-1:0]  LAST_PASS     = PASS_BITS'(PASSES - 1);

  logic [1:0]            state;
  logic [TIMER_BITS-1:0] timer;
  logic [PASS_BITS-1:0]  pass;
  logic                  axis;
  logic [2:0]            step;
  logic [2:0]            enable_sync;

  logic       start;
  logic       cmp_now;
  logic [5:0] code_now;
  logic [5:0] code_next;
  logic [4:0] step_mask;
  logic [4:0] kept;
  logic       axis_end;
  logic       last_pass;
  logic       sat_next;
  logic       other_moves;
  logic [TIMER_BITS-1:0] trial_load;
  logic [TIMER_BITS-1:0] next_load;

  // Synchronise cal_en and find its rising edge
  // A cal_en that is already high when reset is released counts as an edge,
  // so a cal_en tied high calibrates once at power-up.
  assign start = enable_sync[1] & ~enable_sync[2];

  // Resolve the current decision
  assign cmp_now   = axis ? cmp_q : cmp_i;
  assign code_now  = axis ? code_q : code_i;
  assign step_mask = 5'b10000 >> (step - 3'd1);
  assign axis_end  = (step == 3'd5);
  assign last_pass = (pass == LAST_PASS);

  assign kept = (cmp_now == code_now[5]) ? code_now[4:0] : code_now[4:0] & ~step_mask;
  assign code_next = (step == 3'd0) ? {cmp_now, 5'b10000}
                   : {code_now[5], kept | (axis_end ? 5'b00000 : step_mask >> 1)};

  assign sat_next = (code_next[4:0] == 5'd31);

  // Wait before the next decision. After the sign decision (step 0) the MSB trial
  // waits DECISION_CYCLES, and each later trial one cycle less, down to the minimum.
  // A sign decision that follows an axis's return to zero waits the full count; one
  // on a code that is already zero (the Q axis in the first pass) waits the minimum.
  assign other_moves = axis ? (code_i != 6'd0) : (code_q != 6'd0);
  assign trial_load  = (DECISION_LOAD > TIMER_BITS'(step) + MIN_LOAD)
                     ? DECISION_LOAD - TIMER_BITS'(step) : MIN_LOAD;
  assign next_load   = !axis_end ? trial_load : other_moves ? DECISION_LOAD : MIN_LOAD;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 3'b000;
      state       <= IDLE;
      timer       <= '0;
      pass        <= '0;
      axis        <= 1'b0;
      step        <= 3'd0;
      code_i      <= 6'd0;
      code_q      <= 6'd0;
      half        <= 1'b0;
      cmp_clk     <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      sat_i       <= 1'b0;
      sat_q       <= 1'b0;
      fail        <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[1:0], cal_en};

      case (state)
        // Hold both codes at zero through the start wait
        IDLE: begin
          if (start) begin
            state  <= SETTLE;
            timer  <= START_LOAD;
            pass   <= '0;
            axis   <= 1'b0;
            step   <= 3'd0;
            code_i <= 6'd0;
            code_q <= 6'd0;
            half   <= 1'b0;
            busy   <= 1'b1;
            done   <= 1'b0;
            sat_i  <= 1'b0;
            sat_q  <= 1'b0;
            fail   <= 1'b0;
          end
        end

        // Wait for the TIA to settle, then clock the comparators
        SETTLE: begin
          if (timer == '0) begin
            state   <= COMPARE;
            cmp_clk <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // cmp_clk has been high for a cycle: take the latched decision as it falls
        COMPARE: begin
          state   <= SETTLE;
          cmp_clk <= 1'b0;
          timer   <= next_load;
          step    <= axis_end ? 3'd0 : step + 3'd1;
          half    <= !axis_end;

          // Start the next axis search from magnitude zero, because a sign
          // trial at the code in place sees a residue within half an LSB
          // and can pick the wrong sign.
          if (axis == 1'b0) begin
            code_i <= code_next;
            if (axis_end) begin
              sat_i  <= sat_next;
              axis   <= 1'b1;
              code_q <= 6'd0;
            end
          end else begin
            code_q <= code_next;
            if (axis_end) begin
              sat_q <= sat_next;
              axis  <= 1'b0;
              if (last_pass) begin
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;

                // Park both codes when neither axis found a null
                if (sat_i && sat_next) begin
                  code_i <= 6'd0;
                  code_q <= 6'd0;
                  fail   <= 1'b1;
                end
              end else begin
                pass   <= pass + 1'b1;
                code_i <= 6'd0;
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
