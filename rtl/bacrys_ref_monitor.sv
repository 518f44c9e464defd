// Reference activity monitor

`timescale 1ns / 1ps

module bacrys_ref_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic prescale_sync,
    input  logic restart,
    output logic ref_rise,
    output logic ref_stopped,
    output logic ref_back
);

  // The prescaler's top bit toggles every 4 reference cycles (about 2 clk)
  localparam logic [3:0] STOP_CYCLES = 4'd8;
  localparam logic [2:0] RETURN_TOGGLES = 3'd5;

  logic       previous;
  logic       toggle;
  logic [3:0] idle;
  logic [2:0] returned;

  assign toggle      = prescale_sync ^ previous;
  assign ref_rise    = prescale_sync && !previous;
  assign ref_stopped = (idle == STOP_CYCLES);
  assign ref_back    = (returned == RETURN_TOGGLES);

  // Watch for a stopped prescaler, then count toggles back up to 16 reference cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      idle     <= 4'd0;
      returned <= 3'd0;
    end else begin
      previous <= prescale_sync;

      if (toggle) idle <= 4'd0;
      else if (!ref_stopped) idle <= idle + 4'd1;

      if (restart || ref_stopped) returned <= 3'd0;
      else if (toggle && !ref_back) returned <= returned + 3'd1;
    end
  end

endmodule
