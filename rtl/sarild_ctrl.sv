// Control logic of the clock generator.
`timescale 1ps/1ps

module sarild_ctrl #(
  parameter int BIAS_WAIT = 200,   // reference cycles before the VCO is enabled
  parameter int VCO_WAIT  = 100,   // reference cycles before the calibration
  parameter int LOCK_WAIT = 5000   // reference cycles from release to lock
) (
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
  logic        spread_en, cal_start, aim_write, manual_band, manual_dac;
  logic [3:0]  band_manual, dac_manual;
  logic [23:0] status;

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
    .aim_write    (aim_write),
    .manual_band  (manual_band),
    .manual_dac   (manual_dac),
    .band_manual  (band_manual),
    .dac_manual   (dac_manual)
  );

  // SEQUENCER
  logic cal_go, cal_single, cal_abort, calibrating, running, spreading, clear_flags;
  logic cal_finished, cal_found, cal_near;
  logic lost;

  sequencer #(
    .BIAS_WAIT (BIAS_WAIT),
    .VCO_WAIT  (VCO_WAIT),
    .LOCK_WAIT (LOCK_WAIT)
  ) sequence_control (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .manual_band (manual_band),
    .manual_dac  (manual_dac),
    .cal_start   (cal_start),
    .aim_write   (aim_write),
    .cal_done    (cal_finished),
    .cal_found   (cal_found),
    .cal_near    (cal_near),
    .lock        (lock),
    .lost        (lost),
    .vco_en      (vco_en),
    .hold        (hold),
    .cal_go      (cal_go),
    .cal_single  (cal_single),
    .cal_abort   (cal_abort),
    .calibrating (calibrating),
    .running     (running),
    .spreading   (spreading),
    .clear_flags (clear_flags),
    .done_flag   (cal_done),
    .fail_flag   (cal_fail)
  );

  // AIM OF THE CALIBRATION
  // The word less half the spread depth, which is also a 256-cycle count at
  // a divide of 16 with 16 fraction bits. The subtraction is registered every
  // cycle, and the calibration latches it when it starts. A write to the
  // ratio or the depth after that restarts the calibration (sequencer), so
  // the latched aim is never stale while it is used.
  logic [24:0] word_fixed, aim, target;

  assign word_fixed = {ratio_int, ratio_frac};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      aim    <= '0;
      target <= '0;
    end else begin
      aim <= (word_fixed > {9'd0, spread_depth[16:1]}) ? word_fixed - {9'd0, spread_depth[16:1]} : '0;
      if (cal_go)
        target <= aim;
    end
  end

  // DIVIDER COUNTER
  logic        count_sample, cal_sample, lock_sample;
  logic        count_ready, count_timed_out;
  logic [11:0] count_value;

  assign count_sample = cal_sample | lock_sample;

  div_count counter (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .sample    (count_sample),
    .ready     (count_ready),
    .timed_out (count_timed_out),
    .value     (count_value)
  );

  // CALIBRATION
  logic [3:0]  cal_band, cal_dac;
  logic [11:0] cal_count;

  cal calibration (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .start      (cal_go),
    .abort      (cal_abort),
    .single     (cal_single),
    .band_given (manual_band ? band_manual : cal_band),
    .target     (target),
    .sample     (cal_sample),
    .ready      (count_ready),
    .timed_out  (count_timed_out),
    .value      (count_value),
    .done       (cal_finished),
    .found      (cal_found),
    .near       (cal_near),
    .band       (cal_band),
    .dac        (cal_dac),
    .last_count (cal_count)
  );

  assign band = manual_band ? band_manual : cal_band;
  assign dac  = (manual_dac && !calibrating) ? dac_manual : cal_dac;

  // LOCK DETECTION
  // The rising-edge logic reads running, which hold follows half a cycle
  // later, so it sees the same level at every rising edge. The hold register
  // then drives only its port, which has half a cycle to reach the pump.
  lock_detect lock_detector (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .enable    (running),
    .clear_lol (clear_flags),
    .sample    (lock_sample),
    .ready     (count_ready),
    .value     (count_value),
    .lock      (lock),
    .lol       (lol),
    .lost      (lost)
  );

  // SPREAD
  logic [16:0] spread_offset;

  spread triangle (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .enable (spread_en && spreading),
    .depth  (spread_depth),
    .step   (spread_step),
    .offset (spread_offset)
  );

  // MASH
  // The spread offset is taken from the whole word, so it may borrow from
  // ratio_int. The modulator registers the offset of a fraction three edges
  // after the spread word takes it, so the whole part passes three registers
  // and both halves of the word come from the same spread word.
  logic [24:0]       spread_word;
  logic [4:0]        whole, whole_d, whole_dd;
  logic signed [3:0] offset;

  // Registered, so that the subtraction and the first accumulator take a
  // cycle each. It resets to the reset word 16.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      spread_word <= {5'd16, 20'd0};
    else
      spread_word <= (word_fixed > {8'd0, spread_offset}) ? word_fixed - {8'd0, spread_offset} : '0;
  end

  mash3 modulator (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .enable (1'b1),
    .clear  (!running),
    .frac   (spread_word[19:0]),
    .offset (offset)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      whole_dd <= 5'd16;
      whole_d  <= 5'd16;
      whole    <= 5'd16;
    end else begin
      whole_dd <= spread_word[24:20];
      whole_d  <= whole_dd;
      whole    <= whole_d;
    end
  end

  // DIVIDER WORD
  // Loaded on the falling edge, half a reference cycle before the MMD samples
  // it, and clamped so that a bad ratio_int can never wrap it. The MMD stays
  // at 16 while the calibration counts.
  logic signed [6:0] word;

  assign word = $signed({2'b00, whole}) + offset;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ratio <= 5'd16;
    else if (calibrating)
      ratio <= 5'd16;
    else if (word < 0)
      ratio <= 5'd0;
    else if (word > 31)
      ratio <= 5'd31;
    else
      ratio <= word[4:0];
  end

  // STATUS
  logic [9:0] count_field;

  assign count_field = (cal_count > 12'd1023) ? 10'd1023 : cal_count[9:0];
  assign status      = {2'b00, lol, lock, cal_fail, cal_done, count_field, dac, band};

endmodule
