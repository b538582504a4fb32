// Control logic of the clock generator: registers, MASH and divider word.
`timescale 1ps/1ps

module sarild_ctrl (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  output logic [23:0] reg_rdata,
  output logic [4:0]  ratio,
  output logic [3:0]  band,
  output logic [3:0]  dac,
  output logic        hold,
  output logic        vco_en,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        lock,
  output logic        lol
);

  logic [4:0]  ratio_int;
  logic [19:0] ratio_frac;
  logic [16:0] spread_depth;
  logic [7:0]  spread_step;
  logic        spread_en, cal_start, manual_band, manual_dac;
  logic [3:0]  band_manual, dac_manual;
  logic [23:0] status;
  logic signed [3:0] offset;

  // REGISTERS
  regs registers (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .status       (status),
    .ratio_int    (ratio_int),
    .ratio_frac   (ratio_frac),
    .spread_depth (spread_depth),
    .spread_step  (spread_step),
    .spread_en    (spread_en),
    .cal_start    (cal_start),
    .manual_band  (manual_band),
    .manual_dac   (manual_dac),
    .band_manual  (band_manual),
    .dac_manual   (dac_manual)
  );

  // SEQUENCER PLACEHOLDER
  // Calibration, lock detection, spreading and the sequencer are not in this
  // cut. Out of reset the VCO is enabled, hold is released on the first
  // reference edge, the codes come from the manual registers and every flag
  // reads 0.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hold   <= 1'b1;
      vco_en <= 1'b0;
    end else begin
      hold   <= 1'b0;
      vco_en <= 1'b1;
    end
  end

  assign band     = band_manual;
  assign dac      = dac_manual;
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;
  assign lock     = 1'b0;
  assign lol      = 1'b0;

  assign status = {2'b00, lol, lock, cal_fail, cal_done, 10'd0, dac, band};

  // MASH
  mash3 modulator (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .enable (1'b1),
    .clear  (hold),
    .frac   (ratio_frac),
    .offset (offset)
  );

  // DIVIDER WORD
  // Loaded on the falling edge, half a reference cycle before the MMD samples
  // it. The sum is clamped so that a bad ratio_int can never wrap the word.
  logic signed [6:0] word;

  assign word = $signed({2'b00, ratio_int}) + offset;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ratio <= 5'd16;
    else if (word < 0)
      ratio <= 5'd0;
    else if (word > 31)
      ratio <= 5'd31;
    else
      ratio <= word[4:0];
  end

endmodule
