// Rail-flag filter
module jorvane_rail
  import jorvane_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic vhi,
  input  logic vlo,
  output logic step_up,
  output logic step_down
);

  localparam int RUN_BITS = $clog2(RAIL_CYCLES + 1);

  logic [RUN_BITS-1:0] high_run;
  logic [RUN_BITS-1:0] low_run;

  // count consecutive cycles of each flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_run <= '0;
      low_run <= '0;
    end else if (clear) begin
      high_run <= '0;
      low_run <= '0;
    end else begin
      if (!vhi)
        high_run <= '0;
      else if (high_run != RUN_BITS'(RAIL_CYCLES))
        high_run <= high_run + 1'b1;
      if (!vlo)
        low_run <= '0;
      else if (low_run != RUN_BITS'(RAIL_CYCLES))
        low_run <= low_run + 1'b1;
    end
  end

  // vctrl high means the band is too slow
  assign step_up = (high_run == RUN_BITS'(RAIL_CYCLES));
  assign step_down = (low_run == RUN_BITS'(RAIL_CYCLES));

endmodule
