// Start-up and relock sequencer

`timescale 1ns / 1ps

module bacrys_seq
  import bacrys_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       keep_gate,
    input  logic       force_band_en,
    input  logic       force_band,
    input  logic       ref_rise,
    input  logic       ref_stopped,
    input  logic       ref_back,
    input  logic       lock_sync,
    input  logic       miss_sync,
    input  logic       search_done,
    input  logic       search_fail,
    output logic [3:0] state_code,
    output logic       search_start,
    output logic       loss_entry,
    output logic [7:0] band_count,
    output logic       band,
    output logic       band_switched,
    output logic       cp_en,
    output logic       park,
    output logic       fb_hold,
    output logic       rearm,
    output logic       inj_on,
    output logic       track_on,
    output logic       smp_trim,
    output logic       gate_en,
    output logic       locked,
    output logic       lor,
    output logic       cal_fail,
    output logic       calibrated
);

  // Windows in clk cycles (10 to 10.4 ns)
  localparam logic [7:0] BIAS_CYCLES      = 8'd20;
  localparam logic [7:0] REPARK_CYCLES    = 8'd16;
  localparam logic [7:0] LOCK_WAIT_CYCLES = 8'd120;
  localparam logic [7:0] ACQ_TIMEOUT      = 8'd200;
  localparam logic [7:0] INJ_CYCLES       = 8'd16;
  localparam logic [7:0] GATE_CYCLES      = 8'd10;
  localparam logic [5:0] LOCK_STEADY      = 6'd16;
  localparam logic [5:0] ACQ_LOCK_CYCLES  = 6'd40;
  localparam logic [4:0] UNLOCK_CYCLES    = 5'd16;

  // Band count over 16 prescaler periods (128 reference cycles), 64 at 32 f_ref
  localparam logic [4:0] BAND_PERIODS = 5'd16;
  localparam logic [7:0] COUNT_LOW    = 8'd60;
  localparam logic [7:0] COUNT_SPLIT  = 8'd63;
  localparam logic [7:0] COUNT_HIGH   = 8'd67;

  typedef enum logic [1:0] {
    TRIM_REPARK = 2'd0,
    TRIM_LOCK   = 2'd1,
    TRIM_SEARCH = 2'd2
  } trim_phase_t;

  state_t      state;
  state_t      next;
  trim_phase_t phase;
  trim_phase_t phase_next;
  logic [7:0]  timer;
  logic [5:0]  lock_run;
  logic [4:0]  unlock_run;
  logic        band_next;
  logic        band_switched_next;
  logic        counting;
  logic [4:0]  periods;
  logic [7:0]  count_now;
  logic        count_done;
  logic        loss;
  logic        restart;
  logic        entering;
  logic        loop_closed;
  logic        opening_states;

  assign state_code = state;

  // Count a stopped prescaler as a loss, and in LOCKED a set missing-edge latch as well
  assign loss = ref_stopped || (state == ST_LOCKED && miss_sync);

  assign count_now  = (band_count == 8'hFF) ? 8'hFF : band_count + 8'd1;
  assign count_done = counting && ((ref_rise && periods == BAND_PERIODS - 5'd1) || band_count == 8'hFF);

  // Next state
  always_comb begin
    next               = state;
    phase_next         = phase;
    band_next          = band;
    band_switched_next = band_switched;
    search_start       = 1'b0;

    if (!enable) begin
      next = ST_BIAS;
    end else begin
      case (state)
        ST_BIAS:
          if (timer >= BIAS_CYCLES - 8'd1) begin
            if (ref_back) next = ST_BAND;
            else next = ST_LOSS;
          end

        ST_BAND:
          if (loss) begin
            next = ST_LOSS;
          end else if (force_band_en) begin
            next       = ST_TRIM;
            phase_next = TRIM_LOCK;
            band_next  = force_band;
          end else if (count_done) begin
            if (count_now < COUNT_LOW || count_now > COUNT_HIGH) begin
              next = ST_FAIL;
            end else begin
              next       = ST_TRIM;
              phase_next = TRIM_LOCK;
              band_next  = (count_now < COUNT_SPLIT);
            end
          end

        ST_TRIM:
          if (loss) begin
            next = ST_LOSS;
          end else begin
            case (phase)
              TRIM_REPARK:
                if (timer >= REPARK_CYCLES - 8'd1) phase_next = TRIM_LOCK;
              // Hold a window that ends while lock is high, for 16 cycles at most, so that a
              // slow phase lock in the right band is not taken for a wrong band
              TRIM_LOCK:
                if (lock_run >= LOCK_STEADY) begin
                  phase_next   = TRIM_SEARCH;
                  search_start = 1'b1;
                end else if (timer >= LOCK_WAIT_CYCLES - 8'd1 && !lock_sync) begin
                  if (band_switched || force_band_en) begin
                    next = ST_FAIL;
                  end else begin
                    phase_next         = TRIM_REPARK;
                    band_next          = !band;
                    band_switched_next = 1'b1;
                  end
                end
              default:
                if (search_done) begin
                  if (search_fail) next = ST_FAIL;
                  else next = ST_ACQ;
                end
            endcase
          end

        ST_ACQ:
          if (loss) next = ST_LOSS;
          else if (lock_run >= ACQ_LOCK_CYCLES) next = ST_INJ;
          else if (timer >= ACQ_TIMEOUT - 8'd1) begin
            if (calibrated) next = ST_BAND;
            else next = ST_FAIL;
          end

        ST_INJ:
          if (loss) next = ST_LOSS;
          else if (timer >= INJ_CYCLES - 8'd1) next = ST_GATE;

        ST_GATE:
          if (loss) next = ST_LOSS;
          else if (timer >= GATE_CYCLES - 8'd1) next = ST_LOCKED;

        ST_LOCKED:
          if (loss) next = ST_LOSS;
          else if (unlock_run >= UNLOCK_CYCLES) next = ST_BAND;

        // Wait out the first cycle, since the monitor clears its return count on entry
        ST_LOSS:
          if (timer != 8'd0 && ref_back) begin
            if (calibrated) next = ST_ACQ;
            else next = ST_BAND;
          end

        ST_FAIL: next = ST_FAIL;

        default: next = ST_BIAS;
      endcase
    end

    // Count in band 0 on every new band search
    if (next == ST_BAND && state != ST_BAND) begin
      band_next          = 1'b0;
      band_switched_next = 1'b0;
    end
    if (next == ST_BIAS) begin
      band_next          = 1'b0;
      band_switched_next = 1'b0;
    end
  end

  assign entering   = (next != state);
  assign restart    = entering || (phase_next != phase) || !enable;
  assign loss_entry = (next == ST_LOSS) && (state != ST_LOSS);

  // State, window timer and lock filters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= ST_BIAS;
      phase         <= TRIM_LOCK;
      timer         <= 8'd0;
      lock_run      <= 6'd0;
      unlock_run    <= 5'd0;
      band          <= 1'b0;
      band_switched <= 1'b0;
    end else begin
      state         <= next;
      phase         <= phase_next;
      band          <= band_next;
      band_switched <= band_switched_next;

      if (restart) timer <= 8'd0;
      else if (timer != 8'hFF) timer <= timer + 8'd1;

      // Keep counting lock from TRIM into ACQ, where the loop stays closed
      if ((restart && !(state == ST_TRIM && next == ST_ACQ)) || !lock_sync) lock_run <= 6'd0;
      else if (lock_run != 6'h3F) lock_run <= lock_run + 6'd1;

      if (restart || lock_sync) unlock_run <= 5'd0;
      else if (unlock_run != 5'h1F) unlock_run <= unlock_run + 5'd1;
    end
  end

  // Band count, started on a prescaler edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting   <= 1'b0;
      periods    <= 5'd0;
      band_count <= 8'd0;
    end else if (state != ST_BAND || entering) begin
      counting <= 1'b0;
      periods  <= 5'd0;
      if (next == ST_BAND && state != ST_BAND) band_count <= 8'd0;
      else if (state == ST_BAND && counting) band_count <= count_now;
    end else if (!counting) begin
      if (ref_rise) begin
        counting   <= 1'b1;
        band_count <= 8'd0;
      end
    end else begin
      band_count <= count_now;
      if (ref_rise) periods <= periods + 5'd1;
    end
  end

  // Registered outputs, decoded from the next state so that none can glitch
  assign loop_closed    = (next == ST_ACQ) || (next == ST_INJ) || (next == ST_GATE) || (next == ST_LOCKED);
  assign opening_states = (next == ST_LOSS) || (next == ST_ACQ) || (next == ST_INJ);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cp_en      <= 1'b0;
      park       <= 1'b1;
      fb_hold    <= 1'b1;
      rearm      <= 1'b0;
      inj_on     <= 1'b0;
      track_on   <= 1'b0;
      smp_trim   <= 1'b0;
      gate_en    <= 1'b0;
      locked     <= 1'b0;
      lor        <= 1'b0;
      cal_fail   <= 1'b0;
      calibrated <= 1'b0;
    end else begin
      cp_en    <= loop_closed || (next == ST_TRIM && phase_next != TRIM_REPARK);
      park     <= (next == ST_BIAS) || (next == ST_BAND) || (next == ST_FAIL) ||
                  (next == ST_TRIM && phase_next == TRIM_REPARK);
      fb_hold  <= (next == ST_BIAS) || (next == ST_BAND) || (next == ST_LOSS) || (next == ST_FAIL) ||
                  (next == ST_TRIM && phase_next == TRIM_REPARK);
      inj_on   <= (next == ST_INJ) || (next == ST_GATE) || (next == ST_LOCKED);
      track_on <= (next == ST_LOCKED);
      smp_trim <= (next == ST_TRIM);
      locked   <= (next == ST_LOCKED);
      cal_fail <= (next == ST_FAIL);

      // Re-arm the missing-edge latch while the prescaler still counts, except in LOCKED
      rearm <= miss_sync && !ref_stopped && (next != ST_BIAS) && (next != ST_LOCKED) && (next != ST_FAIL);

      // Keep the gate open through a relock only when the register asks for it
      gate_en <= (next == ST_GATE) || (next == ST_LOCKED) || (gate_en && keep_gate && opening_states);

      if (loss_entry) lor <= 1'b1;
      else if (next == ST_LOCKED || next == ST_BIAS) lor <= 1'b0;

      if (state == ST_LOCKED && next == ST_LOSS) calibrated <= 1'b1;
      else if (next == ST_BAND || next == ST_BIAS || next == ST_FAIL) calibrated <= 1'b0;
    end
  end

endmodule
