// Bacrys control constants

`timescale 1ns / 1ps

package bacrys_pkg;

  typedef enum logic [3:0] {
    ST_BIAS   = 4'd0,
    ST_BAND   = 4'd1,
    ST_TRIM   = 4'd2,
    ST_ACQ    = 4'd3,
    ST_INJ    = 4'd4,
    ST_GATE   = 4'd5,
    ST_LOCKED = 4'd6,
    ST_LOSS   = 4'd7,
    ST_FAIL   = 4'd8
  } state_t;

  // Trim code in eighths of a step, 0 to 15 steps
  localparam logic [6:0] CODE_MAX = 7'd120;

  // First trial at reset, in the Q half at the middle of the overlap of the two halves,
  // (15 - 13.25) / 2 steps
  localparam logic [6:0] SEARCH_START_CODE = 7'd7;

  // Half an oscillator period in eighths of a step (13.25), the pump's design ratio
  localparam logic [7:0] HALF_PERIOD_RESET = 8'd106;

endpackage
