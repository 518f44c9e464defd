// Locked trim tracking

`timescale 1ns / 1ps

module bacrys_track
  import bacrys_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       load_qsel,
    input  logic [6:0] load_code,
    input  logic       run,
    input  logic       read_event,
    input  logic       late_sync,
    input  logic [7:0] half_period,
    output logic       qsel,
    output logic [6:0] code
);

  // One step of an eighth at most every 2048 cycles (20.5 to 21.3 us)
  localparam int WINDOW_BITS = 11;
  localparam logic signed [7:0] STEP_THRESHOLD = 8'sd16;

  logic [WINDOW_BITS-1:0] window;
  logic                   settled;
  logic signed [7:0]      tally;
  logic signed [7:0]      tally_next;
  logic [6:0]             half;
  logic [6:0]             up_code;
  logic [6:0]             down_code;

  // Keep a written half-period inside the range of the code
  assign half = (half_period > {1'b0, CODE_MAX}) ? CODE_MAX :
                (half_period < 8'd8) ? 7'd8 : half_period[6:0];

  // Add one reading, saturating
  always_comb begin
    tally_next = tally;
    if (read_event) begin
      if (late_sync && tally != 8'sd127) tally_next = tally + 8'sd1;
      else if (!late_sync && tally != -8'sd127) tally_next = tally - 8'sd1;
    end
  end

  // Flip the retiming bit at a range end and move the code back by half a period
  assign up_code   = (code == CODE_MAX) ? code + 7'd1 - half : code + 7'd1;
  assign down_code = (code == 7'd0) ? half - 7'd1 : code - 7'd1;

  // Count only the second half of the first window and of each window after a step. The tank
  // takes some 10 us to settle after injection starts or the code moves, and readings taken
  // before then step the code past the sampler's instant.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window  <= '0;
      settled <= 1'b0;
      tally   <= 8'sd0;
      qsel    <= 1'b0;
      code    <= 7'd0;
    end else if (load) begin
      window  <= '0;
      settled <= 1'b0;
      tally   <= 8'sd0;
      qsel    <= load_qsel;
      code    <= load_code;
    end else if (!run) begin
      window  <= '0;
      settled <= 1'b0;
      tally   <= 8'sd0;
    end else begin
      window <= window + 1'b1;

      if (&window) begin
        tally   <= 8'sd0;
        settled <= 1'b1;
        if (tally_next >= STEP_THRESHOLD) begin
          code    <= up_code;
          settled <= 1'b0;
          if (code == CODE_MAX) qsel <= !qsel;
        end else if (tally_next <= -STEP_THRESHOLD) begin
          code    <= down_code;
          settled <= 1'b0;
          if (code == 7'd0) qsel <= !qsel;
        end
      end else if (settled || window[WINDOW_BITS-1]) begin
        tally <= tally_next;
      end
    end
  end

endmodule
