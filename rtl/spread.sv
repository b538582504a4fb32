// Triangular down-spread offset of the divider word.
`timescale 1ps/1ps

module spread (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [16:0] depth,   // peak deviation, fraction LSBs
  input  logic [7:0]  step,    // fraction LSBs a reference cycle
  output logic [16:0] offset   // subtracted from the word
);

  logic        rising;
  logic [17:0] raised;

  assign raised = {1'b0, offset} + {10'd0, step};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset <= '0;
      rising <= 1'b1;
    end else if (!enable) begin
      offset <= '0;
      rising <= 1'b1;
    end else if (rising) begin
      if (raised >= {1'b0, depth}) begin
        offset <= depth;
        rising <= 1'b0;
      end else begin
        offset <= raised[16:0];
      end
    end else if (offset <= {9'd0, step}) begin
      offset <= '0;
      rising <= 1'b1;
    end else begin
      offset <= offset - {9'd0, step};
    end
  end

endmodule
