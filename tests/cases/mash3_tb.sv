// Testbench that prints the MASH offset after every reference edge.
`timescale 1ps/1ps

module mash3_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [19:0] frac;
  logic signed [3:0] offset;
  int          cycles;

  mash3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (1'b1),
    .clear  (1'b0),
    .frac   (frac),
    .offset (offset)
  );

  always #5000 clk = ~clk;

  initial begin
    if (!$value$plusargs("frac=%d", frac)) $fatal(1, "no +frac");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    #100 rst_n = 1'b0;
    #2400 rst_n = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      $display("%0d", offset);
    end
    $finish(0);
  end

endmodule
