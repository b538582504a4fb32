// Lock and loss-of-lock detection from the running div_clk count.
`timescale 1ps/1ps

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear_lol,
  output logic        sample,
  input  logic        ready,
  input  logic [11:0] value,
  output logic        lock,
  output logic        lol,
  output logic        lost     // one cycle at each loss of lock
);

  localparam int WINDOW = 256;
  localparam int WINDOWS_TO_LOCK = 4;

  logic [7:0]        timer;
  logic              pending, have_previous;
  logic [11:0]       previous;
  logic signed [7:0] total;    // div_clk less ref_clk cycles since the anchor
  logic [2:0]        windows;

  // WINDOW RESULT
  // The snapshots come from one free-running counter, so consecutive windows
  // share their edges and the total carries no rounding from window to window.
  logic signed [11:0] excess;
  logic signed [12:0] sum;
  logic signed [7:0]  next_total;

  assign excess     = $signed(value - previous - 12'(WINDOW));
  assign sum        = 13'(total) + 13'(excess);
  assign next_total = (sum > 13'sd127) ? 8'sd127 : (sum < -13'sd127) ? -8'sd127 : 8'(sum);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer         <= '0;
      pending       <= 1'b0;
      have_previous <= 1'b0;
      previous      <= '0;
      total         <= '0;
      windows       <= '0;
      sample        <= 1'b0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      lost          <= 1'b0;
    end else begin
      sample <= 1'b0;
      lost   <= 1'b0;
      if (clear_lol)
        lol <= 1'b0;

      if (!enable) begin
        timer         <= '0;
        pending       <= 1'b0;
        have_previous <= 1'b0;
        total         <= '0;
        windows       <= '0;
        lock          <= 1'b0;
      end else begin
        timer <= timer + 8'd1;

        // WINDOW BOUNDARY
        // A snapshot still unanswered at the next boundary means a dead
        // div_clk, which ends lock and restarts the count.
        if (timer == 8'(WINDOW - 1)) begin
          sample  <= 1'b1;
          pending <= 1'b1;
          if (pending) begin
            have_previous <= 1'b0;
            total         <= '0;
            windows       <= '0;
            if (lock) begin
              lock <= 1'b0;
              lol  <= 1'b1;
              lost <= 1'b1;
            end
          end
        end else if (ready && pending) begin
          pending       <= 1'b0;
          previous      <= value;
          have_previous <= 1'b1;

          // LOCK AND LOSS
          if (have_previous) begin
            if (lock) begin
              if (next_total >= 8'sd3 || next_total <= -8'sd3) begin
                lock    <= 1'b0;
                lol     <= 1'b1;
                lost    <= 1'b1;
                total   <= '0;
                windows <= '0;
              end else begin
                total <= next_total;
              end
            end else if (next_total <= 8'sd1 && next_total >= -8'sd1) begin
              if (windows == 3'(WINDOWS_TO_LOCK - 1)) begin
                lock    <= 1'b1;
                total   <= '0;
                windows <= '0;
              end else begin
                total   <= next_total;
                windows <= windows + 3'd1;
              end
            end else begin
              total   <= '0;
              windows <= '0;
            end
          end
        end
      end
    end
  end

endmodule
