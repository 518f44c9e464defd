// APB register block

`timescale 1ns / 1ps

module bacrys_regs
  import bacrys_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    input  logic [3:0]  state_code,
    input  logic        locked,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic        calibrated,
    input  logic        band,
    input  logic        qsel,
    input  logic [6:0]  code,
    input  logic [3:0]  trim,
    input  logic [7:0]  band_count,
    input  logic        half_valid,
    input  logic [7:0]  half_measured,
    output logic        enable,
    output logic        keep_gate,
    output logic        force_band_en,
    output logic        force_band,
    output logic        force_code_en,
    output logic        force_qsel,
    output logic [6:0]  force_code,
    output logic [7:0]  half_period
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_CODE   = 4'h2;
  localparam logic [3:0] ADDR_HALF   = 4'h3;
  localparam logic [3:0] ADDR_COUNT  = 4'h4;

  logic [3:0]  word;
  logic [15:0] ctrl;
  logic [15:0] read_value;

  // Byte lanes and the top control bits are not decoded
  /* verilator lint_off UNUSEDSIGNAL */
  logic        unused_bits;
  /* verilator lint_on UNUSEDSIGNAL */

  assign unused_bits = ^{paddr[1:0], pwdata[15:13]};

  // Ignore the two low address bits
  assign word   = paddr[5:2];
  assign pready = 1'b1;

  assign enable        = ctrl[0];
  assign keep_gate     = ctrl[1];
  assign force_band_en = ctrl[2];
  assign force_band    = ctrl[3];
  assign force_code_en = ctrl[4];
  assign force_qsel    = ctrl[5];
  assign force_code    = ctrl[12:6];

  always_comb begin
    case (word)
      ADDR_CTRL:   read_value = ctrl;
      ADDR_STATUS: read_value = {6'd0, qsel, band, calibrated, cal_fail, lor, locked, state_code};
      ADDR_CODE:   read_value = {4'd0, trim, qsel, code};
      ADDR_HALF:   read_value = {8'd0, half_period};
      ADDR_COUNT:  read_value = {8'd0, band_count};
      default:     read_value = 16'd0;
    endcase
  end

  // Write in the access phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= 16'h0001;
      half_period <= HALF_PERIOD_RESET;
    end else begin
      if (psel && penable && pwrite && word == ADDR_CTRL) ctrl <= {3'd0, pwdata[12:0]};

      // A measurement from the trim search wins over a write in the same cycle
      if (half_valid) half_period <= half_measured;
      else if (psel && penable && pwrite && word == ADDR_HALF) half_period <= pwdata[7:0];
    end
  end

  // Capture read data in the setup phase, so it is steady for the whole access phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prdata <= 16'd0;
    else if (psel && !penable && !pwrite) prdata <= read_value;
  end

endmodule
