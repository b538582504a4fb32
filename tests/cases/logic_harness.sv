// Logic bench top with sarild_ctrl, its reference clock and an MMD fed by the plant.
`timescale 1ps/1fs

module logic_harness #(
  parameter int BIAS_WAIT = 200,
  parameter int VCO_WAIT  = 100,
  parameter int LOCK_WAIT = 5000
);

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

  sarild_ctrl #(
    .BIAS_WAIT (BIAS_WAIT),
    .VCO_WAIT  (VCO_WAIT),
    .LOCK_WAIT (LOCK_WAIT)
  ) dut (.*);

  always #5000 ref_clk = ~ref_clk;

  // WORD RECORD
  // ratio_sum lets the plant take the mean word over any number of cycles.
  integer cycle = 0;
  integer ratio_sum = 0;
  integer record = 0;
  logic   recording = 1'b0;
  string  record_path;

  initial
    if ($value$plusargs("words=%s", record_path))
      record = $fopen(record_path, "w");

  always @(negedge recording)
    if (record != 0)
      $fflush(record);

  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    if (!$isunknown(ratio))
      ratio_sum <= ratio_sum + ratio;
    if (recording && record != 0)
      $fwrite(record, "%0d %0d\n", cycle, ratio);
  end

  // MMD
  // The plant sets the ILFD output period, and 0 leaves div_clk still. Each
  // divider cycle takes its ratio at its own rising edge, and codes under 8
  // divide by 8 as in the transistor MMD.
  real    output_period = 0.0;   // ps
  integer modulus;
  real    length;

  task automatic half_cycle(input real span);
    if (span > 1.0e6) begin
      // A half cycle over 1 us ends early when the plant moves the period.
      fork
        #(span);
        @(output_period);
      join_any
      disable fork;
    end else begin
      #(span);
    end
  endtask

  initial
    forever begin
      if (output_period > 0.0) begin
        modulus = (ratio < 5'd8) ? 8 : ratio;
        length  = modulus * output_period;
        div_clk = 1'b1;
        half_cycle(length / 2.0);
        div_clk = 1'b0;
        half_cycle(length / 2.0);
      end else begin
        #(1000.0);
      end
    end

endmodule
