// Healing status
module jorvane_heal
  import jorvane_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       heal,
  output logic       heal_clr,
  output logic       seen,
  output logic [3:0] events
);

  localparam int WIDTH_BITS = $clog2(HEAL_CLR_CYCLES + 1);

  logic heal_last;
  logic [WIDTH_BITS-1:0] pulse;

  // count each repair, then clear the prescaler's flag for the next one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heal_last <= 1'b0;
      pulse <= '0;
      heal_clr <= 1'b0;
      seen <= 1'b0;
      events <= '0;
    end else begin
      heal_last <= heal;
      if (heal && !heal_last) begin
        seen <= 1'b1;
        if (events != 4'hf)
          events <= events + 1'b1;
        pulse <= WIDTH_BITS'(HEAL_CLR_CYCLES);
      end else if (pulse != '0) begin
        pulse <= pulse - 1'b1;
      end
      heal_clr <= (heal && !heal_last) || (pulse > WIDTH_BITS'(1));
    end
  end

endmodule
