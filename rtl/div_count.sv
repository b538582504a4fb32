// Free-running div_clk counter read from the reference domain through a handshake.
`timescale 1ps/1ps

module div_count #(
  parameter int TIMEOUT = 512
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        sample,    // take a snapshot at the next div_clk edges
  output logic        ready,     // one cycle, value holds the snapshot
  output logic        timed_out, // one cycle, no answer within TIMEOUT cycles
  output logic [11:0] value
);

  // DIVIDER DOMAIN
  // The reset is released on div_clk, so a dead divider stays in reset.
  logic [1:0]  div_reset;
  logic        div_rst_n;
  logic [11:0] edges;
  logic [11:0] snapshot;
  logic [1:0]  request_meta, request_sync, answer;
  logic [1:0]  request;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      div_reset <= 2'b00;
    else
      div_reset <= {div_reset[0], 1'b1};
  end

  assign div_rst_n = div_reset[1];

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edges        <= '0;
      snapshot     <= '0;
      request_meta <= 2'b00;
      request_sync <= 2'b00;
      answer       <= 2'b00;
    end else begin
      edges        <= edges + 12'd1;
      request_meta <= request;
      request_sync <= request_meta;
      if (request_sync != answer) begin
        snapshot <= edges;
        answer   <= request_sync;
      end
    end
  end

  // REFERENCE DOMAIN
  // The request is a two-bit Gray count, so each new one changes a single bit.
  // An answer is taken only on the cycle that answer_sync changes to the
  // present request. After three unanswered requests the count wraps onto
  // the answer still standing, and that stale snapshot must time out.
  logic [1:0] answer_meta, answer_sync, answer_last;
  logic       waiting;
  logic [9:0] timer;

  function automatic logic [1:0] next_gray(input logic [1:0] code);
    case (code)
      2'b00:   return 2'b01;
      2'b01:   return 2'b11;
      2'b11:   return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      answer_meta <= 2'b00;
      answer_sync <= 2'b00;
      answer_last <= 2'b00;
      request     <= 2'b00;
      waiting     <= 1'b0;
      timer       <= '0;
      ready       <= 1'b0;
      timed_out   <= 1'b0;
      value       <= '0;
    end else begin
      answer_meta <= answer;
      answer_sync <= answer_meta;
      answer_last <= answer_sync;
      ready       <= 1'b0;
      timed_out   <= 1'b0;
      if (sample) begin
        request <= next_gray(request);
        waiting <= 1'b1;
        timer   <= '0;
      end else if (waiting) begin
        if (answer_sync == request && answer_sync != answer_last) begin
          waiting <= 1'b0;
          ready   <= 1'b1;
          value   <= snapshot;
        end else if (timer == 10'(TIMEOUT - 1)) begin
          waiting   <= 1'b0;
          timed_out <= 1'b1;
        end else begin
          timer <= timer + 10'd1;
        end
      end
    end
  end

endmodule
