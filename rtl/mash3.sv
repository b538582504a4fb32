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
  output logic signed [3:0] offset // -3..+4, two cycles behind frac
);

  logic [WIDTH-1:0] acc1, acc2, acc3;
  logic             carry1, carry1_d, carry1_dd;
  logic             carry2, carry2_d, carry2_dd;
  logic             carry3, carry3_d, carry3_dd;

  // ACCUMULATOR CHAIN
  // Each stage adds the registered sum of the stage before it, so that no
  // two 20-bit adders are chained in one cycle. Stage k then runs k-1 cycles
  // behind the first, and the carries are realigned by the delay registers
  // below. The offset is the plain chain's, two cycles late.
  logic [WIDTH:0] sum1, sum2, sum3;

  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry1    <= 1'b0;
      carry1_d  <= 1'b0;
      carry1_dd <= 1'b0;
      carry2    <= 1'b0;
      carry2_d  <= 1'b0;
      carry2_dd <= 1'b0;
      carry3    <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else if (clear) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry1    <= 1'b0;
      carry1_d  <= 1'b0;
      carry1_dd <= 1'b0;
      carry2    <= 1'b0;
      carry2_d  <= 1'b0;
      carry2_dd <= 1'b0;
      carry3    <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else if (enable) begin
      acc1      <= sum1[WIDTH-1:0];
      acc2      <= sum2[WIDTH-1:0];
      acc3      <= sum3[WIDTH-1:0];
      carry1    <= sum1[WIDTH];
      carry1_d  <= carry1;
      carry1_dd <= carry1_d;
      carry2    <= sum2[WIDTH];
      carry2_d  <= carry2;
      carry2_dd <= carry2_d;
      carry3    <= sum3[WIDTH];
      carry3_d  <= carry3;
      carry3_dd <= carry3_d;
    end
  end

  // NOISE CANCELLATION
  // c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 on the aligned carries. The sum is
  // formed from the carries that the next edge will hold and registered with
  // them, so the offset is a register output and the divider word's half
  // cycle carries only the last add.
  logic carry3_in;
  logic next_c1_dd, next_c2_d, next_c2_dd, next_c3, next_c3_d, next_c3_dd;

  assign carry3_in = sum3[WIDTH];

  always_comb begin
    if (clear) begin
      {next_c1_dd, next_c2_d, next_c2_dd, next_c3, next_c3_d, next_c3_dd} = '0;
    end else if (enable) begin
      {next_c1_dd, next_c2_d, next_c2_dd} = {carry1_d, carry2, carry2_d};
      {next_c3, next_c3_d, next_c3_dd}    = {carry3_in, carry3, carry3_d};
    end else begin
      {next_c1_dd, next_c2_d, next_c2_dd} = {carry1_dd, carry2_d, carry2_dd};
      {next_c3, next_c3_d, next_c3_dd}    = {carry3, carry3_d, carry3_dd};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      offset <= '0;
    else
      offset <= $signed({3'b000, next_c1_dd})
              + $signed({3'b000, next_c2_d}) - $signed({3'b000, next_c2_dd})
              + $signed({3'b000, next_c3}) - $signed({2'b00, next_c3_d, 1'b0})
              + $signed({3'b000, next_c3_dd});
  end

endmodule
