// Trim search

`timescale 1ns / 1ps

module bacrys_search
  import bacrys_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       start,
    input  logic       late_sync,
    input  logic       force_en,
    input  logic       force_qsel,
    input  logic [6:0] force_code,
    input  logic [7:0] half_period,
    output logic       done,
    output logic       fail,
    output logic       qsel,
    output logic [6:0] code,
    output logic       half_valid,
    output logic [7:0] half_measured
);

  localparam logic [4:0] SAMPLES = 5'd16;
  localparam logic [4:0] MAJORITY = 5'd8;
  localparam logic [3:0] LAST_TRIAL = 4'd6;
  localparam logic [3:0] MIRROR_TRIAL = 4'd7;
  localparam logic [3:0] MIRROR_LAST = 4'd9;

  // The other half reaches the zero only near either end of the range
  // (half-periods of 12.75 to 13.625 steps)
  localparam logic [6:0] MIRROR_BELOW = 7'd11;
  localparam logic [6:0] MIRROR_ABOVE = 7'd109;
  localparam logic [6:0] MIRROR_SPAN = 7'd102;

  logic       busy;
  logic       sampling;
  logic [3:0] trial;
  logic [5:0] count;
  logic [4:0] taken;
  logic [4:0] ones;
  logic [6:0] accepted;
  logic [6:0] result;
  logic       mirror_up;
  logic       search_fail;
  logic       mirror;
  logic [6:0] mirror_base;

  logic [4:0] ones_next;
  logic       late_major;
  logic [6:0] accepted_next;
  logic [7:0] candidate;
  logic [6:0] trial_code;

  // Settle time of each trial before its 16 samples, in clk cycles. Trial 0 is the retiming
  // bit, then 8, 4, 2 and 1 steps and the two fractional bits; the time falls with the step.
  // Trials 7 to 9 find the same zero in the other half to measure the half-period.
  function automatic logic [5:0] settle_cycles(input logic [3:0] index);
    case (index)
      4'd0:    settle_cycles = 6'd44;
      4'd1:    settle_cycles = 6'd40;
      4'd2:    settle_cycles = 6'd34;
      4'd3:    settle_cycles = 6'd28;
      4'd4:    settle_cycles = 6'd22;
      4'd5:    settle_cycles = 6'd16;
      4'd7:    settle_cycles = 6'd16;
      default: settle_cycles = 6'd10;
    endcase
  endfunction

  // Step of each code trial in eighths
  function automatic logic [6:0] step_size(input logic [3:0] index);
    case (index)
      4'd1:    step_size = 7'd64;
      4'd2:    step_size = 7'd32;
      4'd3:    step_size = 7'd16;
      4'd4:    step_size = 7'd8;
      4'd5:    step_size = 7'd4;
      4'd6:    step_size = 7'd2;
      4'd7:    step_size = 7'd4;
      4'd8:    step_size = 7'd2;
      default: step_size = 7'd1;
    endcase
  endfunction

  // Place the retiming trial at the middle of the overlap, (15 - H) / 2 steps
  assign trial_code = (half_period > {1'b0, CODE_MAX}) ? 7'd0 : (CODE_MAX - half_period[6:0]) >> 1;

  // Decide on the samples so far plus this one
  assign ones_next     = ones + {4'd0, late_sync};
  assign late_major    = (ones_next >= MAJORITY);
  assign accepted_next = (trial != 4'd0 && late_major) ? code : accepted;
  assign candidate     = {1'b0, accepted_next} + {1'b0, step_size(trial + 4'd1)};

  // A search that ends at either end of the range found no lock point
  assign search_fail = (accepted_next == 7'd0) || (accepted_next >= CODE_MAX);
  assign mirror      = !search_fail && (accepted_next <= MIRROR_BELOW || accepted_next >= MIRROR_ABOVE);
  assign mirror_base = (accepted_next <= MIRROR_BELOW) ? accepted_next + MIRROR_SPAN
                                                       : accepted_next - MIRROR_ABOVE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      sampling      <= 1'b0;
      trial         <= 4'd0;
      count         <= 6'd0;
      taken         <= 5'd0;
      ones          <= 5'd0;
      accepted      <= 7'd0;
      result        <= 7'd0;
      mirror_up     <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      qsel          <= 1'b0;
      code          <= QSEL_TRIAL_CODE;
      half_valid    <= 1'b0;
      half_measured <= 8'd0;
    end else begin
      done       <= 1'b0;
      half_valid <= 1'b0;

      if (!run) begin
        busy     <= 1'b0;
        sampling <= 1'b0;
        qsel     <= 1'b0;
        code     <= trial_code;

      // Take a forced code as it is
      end else if (start && force_en) begin
        qsel <= force_qsel;
        code <= (force_code > CODE_MAX) ? CODE_MAX : force_code;
        fail <= 1'b0;
        done <= 1'b1;

      // Begin at the retiming trial
      end else if (start) begin
        busy     <= 1'b1;
        sampling <= 1'b0;
        trial    <= 4'd0;
        count    <= settle_cycles(4'd0);
        accepted <= 7'd0;
        fail     <= 1'b0;
        qsel     <= 1'b0;
        code     <= trial_code;

      // Settle at the trial code
      end else if (busy && !sampling) begin
        if (count == 6'd0) begin
          sampling <= 1'b1;
          taken    <= 5'd0;
          ones     <= 5'd0;
        end else begin
          count <= count - 6'd1;
        end

      // Count late readings, one a cycle
      end else if (busy && taken != SAMPLES - 5'd1) begin
        taken <= taken + 5'd1;
        ones  <= ones_next;

      // Decide the trial and set up the next
      end else if (busy) begin
        sampling <= 1'b0;
        accepted <= accepted_next;
        if (trial == 4'd0) qsel <= !late_major;

        if (trial == MIRROR_LAST) begin
          // Store the distance between the two codes of the zero and return to the first
          busy          <= 1'b0;
          done          <= 1'b1;
          qsel          <= !qsel;
          code          <= result;
          half_valid    <= 1'b1;
          half_measured <= mirror_up ? {1'b0, accepted_next - result} : {1'b0, result - accepted_next};
        end else if (trial == LAST_TRIAL && mirror) begin
          result    <= accepted_next;
          mirror_up <= (accepted_next <= MIRROR_BELOW);
          accepted  <= mirror_base;
          qsel      <= !qsel;
          trial     <= MIRROR_TRIAL;
          count     <= settle_cycles(MIRROR_TRIAL);
          code      <= mirror_base + step_size(MIRROR_TRIAL);
        end else if (trial == LAST_TRIAL || candidate > {1'b0, CODE_MAX}) begin
          busy <= 1'b0;
          done <= 1'b1;
          code <= accepted_next;
          fail <= search_fail;
        end else begin
          trial <= trial + 4'd1;
          count <= settle_cycles(trial + 4'd1);
          code  <= candidate[6:0];
        end
      end
    end
  end

endmodule
