// Jorvane control parameters
package jorvane_pkg;

  // ratio range and reset ratio
  localparam int N_MIN = 12;
  localparam int N_MAX = 24;
  localparam int N_RESET = 16;

  // band search
  localparam int BAND_RESET = 8;
  localparam int SEARCH_TARGET = 32;
  // counts an end band may miss the target by and still be tried
  localparam int CAL_MARGIN = 2;

  // lock detector
  localparam int LOCK_CYCLES = 32;
  localparam int UNLOCK_WINDOW = 8;
  localparam int UNLOCK_MISSES = 4;

  // rail flags and time-out
  localparam int RAIL_CYCLES = 16;
  localparam int TIMEOUT_REFWIN = 8;

  // sequencer waits and pulses, in fb cycles
  localparam int GATE_WAIT_CYCLES = 4;
  localparam int SEL_GAP_CYCLES = 2;
  localparam int CLR_CYCLES = 2;
  localparam int HEAL_CLR_CYCLES = 2;

  // sequencer states, as the status register reports them
  typedef enum logic [2:0] {
    ST_START    = 3'd0,
    ST_SEARCH   = 3'd1,
    ST_LOCKING  = 3'd2,
    ST_LOCKED   = 3'd3,
    ST_CHANGE   = 3'd4,
    ST_LOST     = 3'd5,
    ST_WAIT_REF = 3'd6,
    ST_CAL_FAIL = 3'd7
  } state_t;

endpackage
