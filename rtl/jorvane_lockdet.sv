// Lock detector
module jorvane_lockdet
  import jorvane_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic inwin,
  output logic locked,
  output logic lost
);

  localparam int RUN_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int MISS_BITS = $clog2(UNLOCK_WINDOW + 1);

  logic [RUN_BITS-1:0] run;
  logic [UNLOCK_WINDOW-1:0] misses;
  logic [MISS_BITS-1:0] miss_count;

  // count cycles in the window, and misses over the last few
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
      misses <= '0;
    end else if (clear) begin
      run <= '0;
      misses <= '0;
    end else begin
      if (!inwin)
        run <= '0;
      else if (run != RUN_BITS'(LOCK_CYCLES))
        run <= run + 1'b1;
      misses <= {misses[UNLOCK_WINDOW-2:0], ~inwin};
    end
  end

  always_comb begin
    miss_count = '0;
    for (int k = 0; k < UNLOCK_WINDOW; k++)
      miss_count = miss_count + MISS_BITS'(misses[k]);
  end

  assign locked = (run == RUN_BITS'(LOCK_CYCLES));
  assign lost = (miss_count >= MISS_BITS'(UNLOCK_MISSES));

endmodule
