// Register file of the clock generator, written and read on ref_clk.
`timescale 1ps/1ps

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  output logic [23:0] reg_rdata,
  input  logic [23:0] status,
  output logic [4:0]  ratio_int,
  output logic [19:0] ratio_frac,
  output logic [16:0] spread_depth,
  output logic [7:0]  spread_step,
  output logic        spread_en,
  output logic        cal_start,
  output logic        aim_write,   // one cycle after a write to the ratio or the depth
  output logic        manual_band,
  output logic        manual_dac,
  output logic [3:0]  band_manual,
  output logic [3:0]  dac_manual
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_RATIO_INT    = 4'h0;
  localparam logic [3:0] ADDR_RATIO_FRAC   = 4'h1;
  localparam logic [3:0] ADDR_SPREAD_DEPTH = 4'h2;
  localparam logic [3:0] ADDR_SPREAD_STEP  = 4'h3;
  localparam logic [3:0] ADDR_CONTROL      = 4'h4;
  localparam logic [3:0] ADDR_MANUAL       = 4'h5;
  localparam logic [3:0] ADDR_STATUS       = 4'h6;

  // cal_start is not stored. A write of 1 gives a one-cycle start, and the
  // bit reads back 0. aim_write is registered the same way.
  logic [3:0] control;

  assign spread_en   = control[0];
  assign manual_band = control[2];
  assign manual_dac  = control[3];

  // WRITE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_int    <= 5'd16;
      ratio_frac   <= 20'd0;
      spread_depth <= 17'd84111;
      spread_step  <= 8'd53;
      control      <= 4'd0;
      band_manual  <= 4'd8;
      dac_manual   <= 4'd8;
      cal_start    <= 1'b0;
      aim_write    <= 1'b0;
    end else begin
      cal_start <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];
      aim_write <= reg_we && (reg_addr == ADDR_RATIO_INT || reg_addr == ADDR_RATIO_FRAC
                              || reg_addr == ADDR_SPREAD_DEPTH);
      if (reg_we) begin
        case (reg_addr)
          ADDR_RATIO_INT:    ratio_int    <= reg_wdata[4:0];
          ADDR_RATIO_FRAC:   ratio_frac   <= reg_wdata[19:0];
          ADDR_SPREAD_DEPTH: spread_depth <= reg_wdata[16:0];
          ADDR_SPREAD_STEP:  spread_step  <= reg_wdata[7:0];
          ADDR_CONTROL:      control      <= {reg_wdata[3:2], 1'b0, reg_wdata[0]};
          ADDR_MANUAL: begin
            band_manual <= reg_wdata[3:0];
            dac_manual  <= reg_wdata[7:4];
          end
          default: ;
        endcase
      end
    end
  end

  // READ
  always_comb begin
    case (reg_addr)
      ADDR_RATIO_INT:    reg_rdata = {19'd0, ratio_int};
      ADDR_RATIO_FRAC:   reg_rdata = {4'd0, ratio_frac};
      ADDR_SPREAD_DEPTH: reg_rdata = {7'd0, spread_depth};
      ADDR_SPREAD_STEP:  reg_rdata = {16'd0, spread_step};
      ADDR_CONTROL:      reg_rdata = {20'd0, control};
      ADDR_MANUAL:       reg_rdata = {16'd0, dac_manual, band_manual};
      ADDR_STATUS:       reg_rdata = status;
      default:           reg_rdata = 24'd0;
    endcase
  end

endmodule
