// Reset test of sarild_ctrl, with a manual start and its divider words.
`timescale 1ps/1ps

module sarild_ctrl_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [23:0] reg_wdata = 24'd0;
  logic [23:0] reg_rdata;
  logic [4:0]  ratio;
  logic [3:0]  band, dac;
  logic        hold, vco_en, cal_done, cal_fail, lock, lol;
  int          frac, cycles;

  sarild_ctrl dut (.*);

  always #5000 ref_clk = ~ref_clk;
  always #3125 div_clk = ~div_clk;

  task automatic write(input logic [3:0] addr, input logic [23:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  // Binary, so that an unknown bit shows as x or z.
  task automatic show(input string label);
    $display("%s %b %b %b %b %b %b %b %b %b %b", label, reg_rdata, ratio, band, dac, hold, vco_en,
             cal_done, cal_fail, lock, lol);
  endtask

  initial begin
    // RESET
    #100 rst_n = 1'b0;
    #1000 show("reset");
    #14000 rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    show("idle");

    // READ BACK RESET VALUES
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[3:0];
      #1 show($sformatf("read%0d", address));
    end

    // AFTER THE BIAS WAIT
    // The calibration has started here, with div_clk running.
    repeat (400) @(negedge ref_clk);
    reg_addr = 4'h6;
    #1 show("started");
    if ($test$plusargs("reset_only"))
      $finish(0);

    // MANUAL START
    if (!$value$plusargs("frac=%d", frac)) $fatal(1, "no +frac");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    write(4'h5, 24'h0000_b5);
    write(4'h0, 24'd15);
    write(4'h4, 24'h00000e);
    repeat (4) @(negedge ref_clk);
    show("manual");
    write(4'h1, 24'(frac));
    reg_addr = 4'h1;

    // DIVIDER WORDS
    repeat (cycles) begin
      @(posedge ref_clk);
      #1 show("word");
    end
    $finish(0);
  end

endmodule
