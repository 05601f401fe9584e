// Calibration constants, written by gusedge/cal.py from the shared code table and the loop filter.
package gusedge_constants;

  localparam int COLD_WINDOW = 48;
  localparam int CONFIRM_WINDOW = 16;
  localparam int CONFIRM_TOLERANCE = 1;
  localparam int CONFIRM_TRIES = 3;
  localparam int BIAS_CYCLES = 64;
  localparam int PRESET_CYCLES = 75;
  localparam int BAND_CYCLES = 8;
  localparam int LOCK_COMPARISONS = 32;
  localparam int LOCK_TIMEOUT = 512;
  localparam int LOSS_CYCLES = 8;
  localparam int SPAN_MV = 160;
  localparam int LEVEL_GAP = 23;

  // level positions above the slowest level, millivolts
  localparam int LEVEL_MV_0 = 0;
  localparam int LEVEL_MV_1 = 23;
  localparam int LEVEL_MV_2 = 46;
  localparam int LEVEL_MV_3 = 69;
  localparam int LEVEL_MV_4 = 91;
  localparam int LEVEL_MV_5 = 114;
  localparam int LEVEL_MV_6 = 137;
  localparam int LEVEL_MV_7 = 160;

  // midpoints between levels, doubled
  localparam int THRESHOLD_0 = 23;
  localparam int THRESHOLD_1 = 69;
  localparam int THRESHOLD_2 = 115;
  localparam int THRESHOLD_3 = 160;
  localparam int THRESHOLD_4 = 205;
  localparam int THRESHOLD_5 = 251;
  localparam int THRESHOLD_6 = 297;

  // pump code numerators
  localparam int K_DE_INT = 1273;
  localparam int K_DE_PROP = 1275;
  localparam int K_FB_INT = 1168;
  localparam int K_FB_PROP = 1342;

endpackage
