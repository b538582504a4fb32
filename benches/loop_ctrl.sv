// Loop testbench wrapper that runs sarild_ctrl inside ngspice through d_cosim.
`timescale 1ps/1ps

module loop_ctrl (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  output logic [4:0] ratio,
  output logic [3:0] band,
  output logic [3:0] dac,
  output logic       hold,
  output logic       vco_en
);

  // SETUP WORDS
  // Each can be changed at run time with a plusarg of the same name.
  parameter int RATIO_INT  = 15;
  parameter int RATIO_FRAC = 1006633; // round(0.96 * 2^20)
  parameter int BAND       = 8;
  parameter int DAC        = 8;

  int ratio_int_word, ratio_frac_word, band_word, dac_word;

  initial begin
    if (!$value$plusargs("ratio_int=%d", ratio_int_word))   ratio_int_word  = RATIO_INT;
    if (!$value$plusargs("ratio_frac=%d", ratio_frac_word)) ratio_frac_word = RATIO_FRAC;
    if (!$value$plusargs("band=%d", band_word))             band_word       = BAND;
    if (!$value$plusargs("dac=%d", dac_word))               dac_word        = DAC;
  end

  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [23:0] reg_wdata;
  logic [23:0] reg_rdata;
  logic        ctrl_hold;
  logic        cal_done, cal_fail, lock, lol;

  // No bias wait in these runs, and the manual codes skip the calibration.
  sarild_ctrl #(
    .BIAS_WAIT (1),
    .VCO_WAIT  (1)
  ) ctrl (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .ratio     (ratio),
    .band      (band),
    .dac       (dac),
    .hold      (ctrl_hold),
    .vco_en    (vco_en),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .lock      (lock),
    .lol       (lol)
  );

  // REGISTER WRITES
  // The bus changes on the falling edge, so every write is stable at the
  // rising edge that takes it. The manual bits go first, so that the
  // sequencer sees them when its shortened waits end and skips the
  // calibration. The MASH accumulators stay at zero while the fraction is
  // zero, so the sequence starts from the cleared state on the edge that
  // loads ratio_frac. The codes are written on the edge that releases hold,
  // because no run reads them before then.
  logic [1:0] step;
  logic       setup_done;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= 2'd0;
      setup_done <= 1'b0;
      reg_we     <= 1'b0;
      reg_addr   <= 4'h0;
      reg_wdata  <= 24'd0;
    end else begin
      reg_we <= 1'b0;
      if (!setup_done) begin
        step   <= step + 2'd1;
        reg_we <= 1'b1;
        case (step)
          2'd0: begin reg_addr <= 4'h4; reg_wdata <= 24'h00000c; end
          2'd1: begin reg_addr <= 4'h0; reg_wdata <= 24'(ratio_int_word); end
          2'd2: begin reg_addr <= 4'h1; reg_wdata <= 24'(ratio_frac_word); end
          default: begin
            reg_addr   <= 4'h5;
            reg_wdata  <= 24'({dac_word[3:0], band_word[3:0]});
            setup_done <= 1'b1;
          end
        endcase
      end
    end
  end

  // Hold stays asserted until the setup is written and has reached the
  // divider word, WORD_LATENCY cycles later (CTRL_LATENCY in sarild/mash.py).
  localparam int WORD_LATENCY = 3;

  logic [1:0] settled;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      settled <= 2'd0;
    else if (setup_done && settled != 2'(WORD_LATENCY))
      settled <= settled + 2'd1;
  end

  assign hold = ctrl_hold | ~setup_done | (settled != 2'(WORD_LATENCY));

endmodule


// Behavioural MMD around the wrapper, for the behavioural loop only.
module loop_ctrl_mmd (
  input  logic       ref_clk,
  input  logic       vco_clk,
  input  logic       rst_n,
  output logic [4:0] ratio,
  output logic [3:0] band,
  output logic [3:0] dac,
  output logic       hold,
  output logic       vco_en,
  output logic       div_clk
);

  int delay_ps; // MMD input-to-output delay
  int start_ps; // wait from the released reference edge to the first divider edge

  initial begin
    if (!$value$plusargs("mmd_delay_ps=%d", delay_ps)) delay_ps = 0;
    if (!$value$plusargs("start_ps=%d", start_ps))     start_ps = 0;
  end

  loop_ctrl control (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .ratio   (ratio),
    .band    (band),
    .dac     (dac),
    .hold    (hold),
    .vco_en  (vco_en)
  );

  // DIVIDER
  // Idle while hold is high. The first edge comes on the first VCO edge at
  // least start_ps after the first reference edge that sees hold low. Each
  // cycle samples ratio on its own first edge.
  logic       armed = 1'b0;
  logic       running = 1'b0;
  logic [4:0] count = 5'd0;
  logic [4:0] modulus = 5'd16;

  initial div_clk = 1'b0;

  always @(posedge ref_clk)
    if (!hold && !armed) armed <= #(start_ps) 1'b1;

  always @(posedge hold) begin
    armed   <= 1'b0;
    running <= 1'b0;
  end

  // codes under 8 divide by 8, as in the transistor MMD
  function automatic logic [4:0] floor8(input logic [4:0] code);
    return (code < 5'd8) ? 5'd8 : code;
  endfunction

  always @(posedge vco_clk) begin
    if (armed && !running) begin
      running <= 1'b1;
      count   <= 5'd1;
      modulus <= floor8(ratio);
      div_clk <= #(delay_ps) 1'b1;
    end else if (running) begin
      if (count == modulus) begin
        count   <= 5'd1;
        modulus <= floor8(ratio);
        div_clk <= #(delay_ps) 1'b1;
      end else begin
        count <= count + 5'd1;
        if (count == modulus[4:1])
          div_clk <= #(delay_ps) 1'b0;
      end
    end
  end

endmodule
