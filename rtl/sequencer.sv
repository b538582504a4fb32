// Start-up and recovery sequence of the clock generator.
`timescale 1ps/1ps

module sequencer #(
  parameter int BIAS_WAIT = 200,   // reference cycles, 2 us
  parameter int VCO_WAIT  = 100,   // reference cycles, 1 us
  parameter int LOCK_WAIT = 5000   // reference cycles, 50 us
) (
  input  logic clk,
  input  logic rst_n,
  input  logic manual_band,
  input  logic manual_dac,
  input  logic cal_start,
  input  logic aim_write,
  input  logic cal_done,
  input  logic cal_found,
  input  logic cal_near,
  input  logic lock,
  input  logic lost,
  output logic vco_en,
  output logic hold,
  output logic cal_go,
  output logic cal_single,
  output logic cal_abort,
  output logic calibrating,
  output logic running,
  output logic spreading,
  output logic clear_flags,
  output logic done_flag,
  output logic fail_flag
);

  typedef enum logic [2:0] {S_BIAS, S_VCO, S_START, S_CAL, S_WAIT_LOCK, S_RUN, S_FAIL} state_t;

  state_t      state;
  logic [12:0] timer;
  logic        manual;    // both codes from the registers, no calibration
  logic        recovery;  // the running calibration is the sweep after a loss of lock

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_BIAS;
      timer       <= '0;
      manual      <= 1'b0;
      recovery    <= 1'b0;
      vco_en      <= 1'b0;
      cal_go      <= 1'b0;
      cal_single  <= 1'b0;
      cal_abort   <= 1'b0;
      clear_flags <= 1'b0;
      done_flag   <= 1'b0;
      fail_flag   <= 1'b0;
    end else begin
      cal_go      <= 1'b0;
      cal_abort   <= 1'b0;
      clear_flags <= 1'b0;

      // RESTARTS
      // A new ratio or depth during the calibration or the lock wait starts
      // the calibration again, because its aim was latched at its start.
      if (cal_start && state != S_BIAS && state != S_VCO) begin
        state       <= S_START;
        done_flag   <= 1'b0;
        fail_flag   <= 1'b0;
        cal_abort   <= 1'b1;
        clear_flags <= 1'b1;
      end else if (aim_write && (state == S_CAL || (state == S_WAIT_LOCK && !manual))) begin
        state     <= S_START;
        done_flag <= 1'b0;
        cal_abort <= 1'b1;
      end else begin
        case (state)
          S_BIAS:
            if (timer == 13'(BIAS_WAIT - 1)) begin
              state  <= S_VCO;
              timer  <= '0;
              vco_en <= 1'b1;
            end else begin
              timer <= timer + 13'd1;
            end

          S_VCO:
            if (timer == 13'(VCO_WAIT - 1))
              state <= S_START;
            else
              timer <= timer + 13'd1;

          S_START: begin
            timer    <= '0;
            recovery <= 1'b0;
            manual   <= manual_band && manual_dac;
            if (manual_band && manual_dac) begin
              state <= S_WAIT_LOCK;
            end else begin
              cal_go     <= 1'b1;
              cal_single <= manual_band;
              state      <= S_CAL;
            end
          end

          // A failed sweep after a loss of lock, or one that lands more than
          // two counts from the aim, falls back to the whole calibration.
          S_CAL:
            if (cal_done) begin
              timer <= '0;
              if (recovery && !(cal_found && cal_near)) begin
                recovery   <= 1'b0;
                cal_go     <= 1'b1;
                cal_single <= 1'b0;
              end else if (!cal_found) begin
                state     <= S_FAIL;
                fail_flag <= 1'b1;
              end else begin
                state     <= S_WAIT_LOCK;
                done_flag <= 1'b1;
              end
            end

          S_WAIT_LOCK:
            if (lock) begin
              state <= S_RUN;
            end else if (!manual) begin
              if (timer == 13'(LOCK_WAIT - 1)) begin
                timer     <= '0;
                done_flag <= 1'b0;
                if (recovery) begin
                  recovery   <= 1'b0;
                  cal_go     <= 1'b1;
                  cal_single <= 1'b0;
                  state      <= S_CAL;
                end else begin
                  state     <= S_FAIL;
                  fail_flag <= 1'b1;
                end
              end else begin
                timer <= timer + 13'd1;
              end
            end

          S_RUN:
            if (lost && !manual) begin
              recovery   <= !manual_band;
              cal_go     <= 1'b1;
              cal_single <= 1'b1;
              done_flag  <= 1'b0;
              state      <= S_CAL;
            end

          default: ;
        endcase
      end
    end
  end

  assign calibrating = state == S_CAL;
  assign running     = state == S_WAIT_LOCK || state == S_RUN;
  assign spreading   = state == S_RUN && lock;

  // HOLD
  // Changed on the falling edge, so the detector and the divider see it half
  // a cycle before their next reference edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      hold <= 1'b1;
    else
      hold <= !running;
  end

endmodule
