// Third-order MASH 1-1-1 modulator for the fractional divider word.
`timescale 1ps/1ps

module mash3 #(
  parameter int WIDTH = 20
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             clear,
  input  logic [WIDTH-1:0] frac,
  output logic signed [3:0] offset // -3..+4
);

  logic [WIDTH-1:0] acc1, acc2, acc3;
  logic             carry1, carry2, carry3;
  logic             carry2_d, carry3_d, carry3_dd;

  // ACCUMULATOR CHAIN
  // Each stage adds the new sum of the stage before it in the same cycle, so
  // the three carries need no alignment registers.
  logic [WIDTH:0] sum1, sum2, sum3;

  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[WIDTH-1:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[WIDTH-1:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry1    <= 1'b0;
      carry2    <= 1'b0;
      carry3    <= 1'b0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else if (clear) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry1    <= 1'b0;
      carry2    <= 1'b0;
      carry3    <= 1'b0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else if (enable) begin
      acc1      <= sum1[WIDTH-1:0];
      acc2      <= sum2[WIDTH-1:0];
      acc3      <= sum3[WIDTH-1:0];
      carry1    <= sum1[WIDTH];
      carry2    <= sum2[WIDTH];
      carry3    <= sum3[WIDTH];
      carry2_d  <= carry2;
      carry3_d  <= carry3;
      carry3_dd <= carry3_d;
    end
  end

  // NOISE CANCELLATION
  // c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, taken from registers only
  always_comb begin
    offset = $signed({3'b000, carry1})
           + $signed({3'b000, carry2}) - $signed({3'b000, carry2_d})
           + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d, 1'b0})
           + $signed({3'b000, carry3_dd});
  end

endmodule
