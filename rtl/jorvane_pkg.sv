// Jorvane control parameters
package jorvane_pkg;

  // ratio range and reset ratio
  localparam int N_MIN = 12;
  localparam int N_MAX = 24;
  localparam int N_RESET = 16;

  // band search
  localparam int BAND_RESET = 8;
  localparam int SEARCH_TARGET = 32;

  // lock detector
  localparam int LOCK_CYCLES = 32;
  localparam int UNLOCK_WINDOW = 8;
  localparam int UNLOCK_MISSES = 4;

  // rail flags and time-out
  localparam int RAIL_CYCLES = 16;
  localparam int TIMEOUT_REFWIN = 8;

endpackage
