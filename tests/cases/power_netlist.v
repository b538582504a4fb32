// Two-level netlist of kit cells for tests/test_gates.py, written by hand.
module \count$top.counter (clk, rst_n, q, tied);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  output tied;
  wire tied;
  wire \next[0] ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(q[0]),
    .Y(\next[0] )
  );
  sky130_fd_sc_hd__dfrtp_1 \q[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(\next[0] ),
    .RESET_B(rst_n),
    .Q(q[0])
  );
  sky130_fd_sc_hd__dfrtn_1 _2_ (
    .CLK_N(clk),
    .D(q[0]),
    .RESET_B(rst_n),
    .Q(q[1])
  );
  assign tied = 1'b1;
endmodule

module top (clk, rst_n, word, copy, high);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [2:0] word;
  wire [2:0] word;
  output copy;
  wire copy;
  output high;
  wire high;
  wire [1:0] count;
  \count$top.counter  counter (
    .clk(clk),
    .rst_n(rst_n),
    .q(count),
    .tied(high)
  );
  sky130_fd_sc_hd__buf_2 _3_ (
    .A(count[1]),
    .X(word[2])
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 FILLER_0 ();
  assign word[1:0] = {count[0], 1'h0};
  assign copy = word[2];
endmodule
