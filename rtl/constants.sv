// Calibration constants, written by gusedge/cal.py from the shared code table and the loop filter.
package gusedge_constants;

  localparam int COLD_WINDOW = 48;
  localparam int CONFIRM_WINDOW = 16;
  localparam int CONFIRM_TOLERANCE = 1;
  localparam int CONFIRM_TRIES = 3;
  localparam int PREFERRED_LEVEL = 3;
  localparam int BIAS_CYCLES = 64;
  localparam int PRESET_CYCLES = 75;
  localparam int BAND_CYCLES = 8;
  localparam int LOCK_COMPARISONS = 32;
  localparam int LOCK_TIMEOUT = 512;
  localparam int LOSS_CYCLES = 8;
  localparam int CLOSE_FAILURES = 3;
  localparam int SPAN_MV = 200;
  localparam int LEVEL_GAP = 29;

  // level positions above the slowest level, millivolts
  localparam int LEVEL_MV_0 = 0;
  localparam int LEVEL_MV_1 = 29;
  localparam int LEVEL_MV_2 = 57;
  localparam int LEVEL_MV_3 = 86;
  localparam int LEVEL_MV_4 = 114;
  localparam int LEVEL_MV_5 = 143;
  localparam int LEVEL_MV_6 = 171;
  localparam int LEVEL_MV_7 = 200;

  // midpoints between levels, doubled
  localparam int THRESHOLD_0 = 29;
  localparam int THRESHOLD_1 = 86;
  localparam int THRESHOLD_2 = 143;
  localparam int THRESHOLD_3 = 200;
  localparam int THRESHOLD_4 = 257;
  localparam int THRESHOLD_5 = 314;
  localparam int THRESHOLD_6 = 371;

  // pump code numerators
  localparam int K_DE_INT = 1355;
  localparam int K_DE_PROP = 1509;
  localparam int K_FB_INT = 1228;
  localparam int K_FB_PROP = 1544;

endpackage
