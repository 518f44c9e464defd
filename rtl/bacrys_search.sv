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
    input  logic       measure_half,
    output logic       done,
    output logic       fail,
    output logic       qsel,
    output logic [6:0] code,
    output logic       half_valid,
    output logic [7:0] half_measured
);

  localparam logic [4:0] SAMPLES = 5'd16;
  localparam logic [4:0] MAJORITY = 5'd8;
  localparam logic [3:0] LAST_TRIAL = 4'd7;
  localparam logic [3:0] WIDE_LAST = 4'd8;
  localparam logic [3:0] MIRROR_TRIAL = 4'd9;
  localparam logic [3:0] MIRROR_LAST = 4'd11;
  localparam logic [7:0] LSB = 8'd2;
  localparam logic [7:0] END_MARGIN = 8'd8;
  localparam logic [7:0] WRAP_STEP = 8'd15;
  localparam logic [6:0] WRAP_SETTLE = 7'd80;

  // Near the top of the I half the bottom of the Q half reaches the same null
  // (half-periods of 12.75 to 13.625 steps)
  localparam logic [6:0] MIRROR_ABOVE = 7'd109;

  logic       busy;
  logic       sampling;
  logic [3:0] trial;
  logic [6:0] count;
  logic [4:0] taken;
  logic [4:0] ones;
  logic [7:0] position;
  logic [6:0] accepted;
  logic [6:0] result;
  logic       first_late;
  logic       turned;
  logic [1:0] recent;
  logic       wide;
  logic       ending;
  logic       wrapped;
  logic       wrapped_late;
  logic       rejoined;

  logic [6:0] half;
  logic [7:0] middle;
  logic [7:0] top;
  logic [7:0] period;
  logic [7:0] quarter;
  logic [6:0] start_code;
  logic [4:0] ones_next;
  logic       late_major;
  logic [7:0] step;
  logic [8:0] raised;
  logic [7:0] lowered;
  logic [3:0] last_trial;
  logic       to_end;
  logic       pinned;
  logic       wraps;
  logic [7:0] wrap_position;
  logic [6:0] settle_next;
  logic [7:0] next_position;
  logic       next_qsel;
  logic [6:0] next_code;
  logic [7:0] final_position;
  logic       final_qsel;
  logic [6:0] final_code;
  logic       search_fail;
  logic       mirror;
  logic [6:0] mirror_base;
  logic [6:0] mirror_next;
  logic [6:0] mirror_candidate;

  // Settle time of each trial before its 16 samples, in clk cycles. The first trial waits out
  // most of the acquisition's tail, because its far flip has only 0.875 steps of margin. What is
  // left of the tail is covered by the end trial and the wider steps, since no ordinary later
  // trial can undo a decision there.
  function automatic logic [6:0] settle_cycles(input logic [3:0] index);
    case (index)
      4'd0:    settle_cycles = 7'd90;
      4'd1:    settle_cycles = 7'd12;
      4'd2:    settle_cycles = 7'd32;
      4'd3:    settle_cycles = 7'd32;
      4'd4:    settle_cycles = 7'd24;
      4'd5:    settle_cycles = 7'd20;
      4'd6:    settle_cycles = 7'd18;
      4'd7:    settle_cycles = 7'd14;
      4'd9:    settle_cycles = 7'd16;
      default: settle_cycles = 7'd10;
    endcase
  endfunction

  // Step into each trial in eighths. The steps after the first shrink slower than by half, so
  // that a decision taken while the loop still rings can be undone by the trials after it.
  function automatic logic [7:0] step_size(input logic [3:0] index, input logic [7:0] first);
    case (index)
      4'd1:    step_size = first;
      4'd2:    step_size = 8'd24;
      4'd3:    step_size = 8'd18;
      4'd4:    step_size = 8'd12;
      4'd5:    step_size = 8'd6;
      4'd6:    step_size = 8'd4;
      4'd7:    step_size = 8'd2;
      4'd10:   step_size = 8'd2;
      4'd11:   step_size = 8'd1;
      default: step_size = 8'd4;
    endcase
  endfunction

  // Steps and settle times after the end trial
  function automatic logic [7:0] end_step_size(input logic [3:0] index, input logic after_wrap);
    case (index)
      4'd4:    end_step_size = 8'd14;
      4'd5:    end_step_size = 8'd8;
      4'd6:    end_step_size = after_wrap ? 8'd6 : 8'd4;
      4'd7:    end_step_size = after_wrap ? 8'd4 : 8'd2;
      default: end_step_size = 8'd2;
    endcase
  endfunction

  function automatic logic [6:0] wrap_settle_cycles(input logic [3:0] index);
    case (index)
      4'd5:    wrap_settle_cycles = 7'd20;
      default: wrap_settle_cycles = 7'd18;
    endcase
  endfunction

  // Steps and settle times after a pinned start, 44 eighths in five trials
  function automatic logic [7:0] wide_step_size(input logic [3:0] index);
    case (index)
      4'd4:    wide_step_size = 8'd20;
      4'd5:    wide_step_size = 8'd12;
      4'd6:    wide_step_size = 8'd6;
      4'd7:    wide_step_size = 8'd4;
      default: wide_step_size = 8'd2;
    endcase
  endfunction

  function automatic logic [6:0] wide_settle_cycles(input logic [3:0] index);
    case (index)
      4'd4:    wide_settle_cycles = 7'd32;
      4'd5:    wide_settle_cycles = 7'd32;
      4'd6:    wide_settle_cycles = 7'd20;
      4'd7:    wide_settle_cycles = 7'd18;
      default: wide_settle_cycles = 7'd14;
    endcase
  endfunction

  // Keep a written half-period inside the range of the code
  assign half = (half_period > {1'b0, CODE_MAX}) ? CODE_MAX :
                (half_period < 8'd8) ? 7'd8 : half_period[6:0];

  // Positions in eighths run over both halves: the I half up to code 15, then the Q half, whose
  // code is the position less the half-period
  assign middle = ({1'b0, CODE_MAX} + {1'b0, half}) >> 1;
  assign top    = {1'b0, CODE_MAX} + {1'b0, half};
  assign period = {half, 1'b0};

  // Start in the middle of the overlap as the Q code (15 - H) / 2. The I code of the same null
  // would offset the PFD by some 90 ps of trim current and slow the phase lock.
  assign start_code = 7'(middle - {1'b0, half});

  // The first step goes to the middle of the chosen half, a quarter period away
  assign quarter = {2'd0, half[6:1]};

  // Decide on the samples so far plus this one
  assign ones_next  = ones + {4'd0, late_sync};
  assign late_major = (ones_next >= MAJORITY);

  // Go to the end trial when the first three trials all read the same way. The acquisition's
  // tail can still turn the first reading, and the null may then lie just past the end of the
  // range, with its only code a period further in.
  assign to_end = (trial == 4'd2) && (first_late == late_major) && (recent[0] == late_major);

  // Widen the steps when the three trials after the first all read against it, since the null
  // then lies near the start on either side
  assign pinned = (trial == 4'd3) && !ending && (recent[1] == late_major) && (recent[0] == late_major);

  assign last_trial = (wide || wrapped) ? WIDE_LAST : LAST_TRIAL;

  // Move the position up on a late reading and down otherwise, inside the range
  assign step          = (trial >= MIRROR_TRIAL) ? step_size(trial + 4'd1, quarter) :
                         ending ? end_step_size(trial + 4'd1, wrapped) :
                         (wide || pinned) ? wide_step_size(trial + 4'd1) : step_size(trial + 4'd1, quarter);
  assign raised        = {1'b0, position} + {1'b0, step};
  assign lowered       = (position > step) ? position - step : 8'd0;
  assign next_position = to_end ? (late_major ? top - END_MARGIN : END_MARGIN) :
                         late_major ? ((raised > {1'b0, top}) ? top : raised[7:0]) : lowered;

  // Wrap a reading past the end by a period. The loop then slews the PFD by a whole oscillator
  // period the long way, so the next trial settles 80 cycles and the trials after it reach 20
  // eighths either way.
  assign wraps         = ending && (trial == 4'd3) && (late_major == (position == top - END_MARGIN));
  assign wrap_position = late_major ? position + WRAP_STEP - period : position + period - WRAP_STEP;

  // Settle the next trial by its branch
  assign settle_next = wraps ? WRAP_SETTLE :
                       (wide || pinned) ? wide_settle_cycles(trial + 4'd1) :
                       wrapped ? wrap_settle_cycles(trial + 4'd1) : settle_cycles(trial + 4'd1);
  assign next_qsel     = (next_position > {1'b0, CODE_MAX});
  assign next_code     = next_qsel ? 7'(next_position - {1'b0, half}) : next_position[6:0];

  // The last reading rounds down by one LSB when early
  assign final_position = late_major ? position : ((position > LSB) ? position - LSB : 8'd0);
  assign final_qsel     = (final_position > {1'b0, CODE_MAX});
  assign final_code     = final_qsel ? 7'(final_position - {1'b0, half}) : final_position[6:0];

  // Find no lock point at either end of the range, where the readings never turned, or where
  // every reading after a wrap went back across the end
  assign search_fail = (final_position == 8'd0) || (final_position >= top) ||
                       (!turned && (late_major == first_late)) ||
                       (wrapped && !rejoined && (late_major != wrapped_late));
  assign mirror      = measure_half && !search_fail && !final_qsel && (final_code >= MIRROR_ABOVE);
  assign mirror_base = final_code - MIRROR_ABOVE;

  // The half-period trials add their step on a late reading
  assign mirror_next      = late_major ? code : accepted;
  assign mirror_candidate = mirror_next + 7'(step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      sampling      <= 1'b0;
      trial         <= 4'd0;
      count         <= 7'd0;
      taken         <= 5'd0;
      ones          <= 5'd0;
      position      <= 8'd0;
      accepted      <= 7'd0;
      result        <= 7'd0;
      first_late    <= 1'b0;
      turned        <= 1'b0;
      recent        <= 2'd0;
      wide          <= 1'b0;
      ending        <= 1'b0;
      wrapped       <= 1'b0;
      wrapped_late  <= 1'b0;
      rejoined      <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      code          <= SEARCH_START_CODE;
      qsel          <= 1'b1;
      half_valid    <= 1'b0;
      half_measured <= 8'd0;
    end else begin
      done       <= 1'b0;
      half_valid <= 1'b0;

      if (!run) begin
        busy     <= 1'b0;
        sampling <= 1'b0;
        position <= middle;
        qsel     <= 1'b1;
        code     <= start_code;

      // Take a forced code as it is
      end else if (start && force_en) begin
        qsel <= force_qsel;
        code <= (force_code > CODE_MAX) ? CODE_MAX : force_code;
        fail <= 1'b0;
        done <= 1'b1;

      // Begin in the middle of the overlap of the two halves
      end else if (start) begin
        busy     <= 1'b1;
        sampling <= 1'b0;
        trial    <= 4'd0;
        count    <= settle_cycles(4'd0);
        position <= middle;
        turned   <= 1'b0;
        wide     <= 1'b0;
        ending   <= 1'b0;
        wrapped  <= 1'b0;
        rejoined <= 1'b0;
        fail     <= 1'b0;
        qsel     <= 1'b1;
        code     <= start_code;

      // Settle at the trial code
      end else if (busy && !sampling) begin
        if (count == 7'd0) begin
          sampling <= 1'b1;
          taken    <= 5'd0;
          ones     <= 5'd0;
        end else begin
          count <= count - 7'd1;
        end

      // Count late readings, one a cycle
      end else if (busy && taken != SAMPLES - 5'd1) begin
        taken <= taken + 5'd1;
        ones  <= ones_next;

      // Decide the trial and set up the next
      end else if (busy) begin
        sampling <= 1'b0;

        // Keep the readings' history
        if (trial == 4'd0) first_late <= late_major;
        else if (late_major != first_late) turned <= 1'b1;
        recent <= {recent[0], late_major};
        if (to_end) ending <= 1'b1;
        if (wraps) wrapped <= 1'b1;
        if (wraps) wrapped_late <= late_major;
        if (wrapped && late_major == wrapped_late) rejoined <= 1'b1;
        if (pinned) wide <= 1'b1;

        if (trial == MIRROR_LAST) begin
          // Store the distance between the two codes of the null and return to the I code
          busy          <= 1'b0;
          done          <= 1'b1;
          qsel          <= 1'b0;
          code          <= result;
          half_valid    <= 1'b1;
          half_measured <= {1'b0, result - mirror_next};
        end else if (trial >= MIRROR_TRIAL) begin
          accepted <= mirror_next;
          trial    <= trial + 4'd1;
          count    <= settle_cycles(trial + 4'd1);
          code     <= mirror_candidate;
        end else if (trial == last_trial && mirror) begin
          result   <= final_code;
          accepted <= mirror_base;
          qsel     <= 1'b1;
          trial    <= MIRROR_TRIAL;
          count    <= settle_cycles(MIRROR_TRIAL);
          code     <= mirror_base + 7'(step_size(MIRROR_TRIAL, quarter));
        end else if (trial == last_trial) begin
          busy <= 1'b0;
          done <= 1'b1;
          qsel <= final_qsel;
          code <= final_code;
          fail <= search_fail;
        end else begin
          trial    <= trial + 4'd1;
          count    <= settle_next;
          position <= wraps ? wrap_position : next_position;
          qsel     <= wraps ? (wrap_position > {1'b0, CODE_MAX}) : next_qsel;
          code     <= wraps ? ((wrap_position > {1'b0, CODE_MAX}) ? 7'(wrap_position - {1'b0, half}) : wrap_position[6:0]) :
                      next_code;
        end
      end
    end
  end

endmodule
