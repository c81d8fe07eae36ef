// Configuration port
module jorvane_cfg
  import jorvane_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_req,
  input  logic [4:0] cfg_n,
  input  logic [1:0] cfg_sel,
  input  logic       take,
  output logic       pending,
  output logic [4:0] new_n,
  output logic [1:0] new_sel,
  output logic       cfg_err,
  output logic       cfg_ack
);

  logic req_seen;
  logic capture;
  logic valid;

  // cfg_n and cfg_sel come straight from the SoC, held from the toggle until cfg_ack
  assign valid = (cfg_n >= 5'(N_MIN)) && (cfg_n <= 5'(N_MAX)) && (cfg_sel != 2'b11);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_seen <= 1'b0;
      capture <= 1'b0;
      pending <= 1'b0;
      new_n <= 5'(N_RESET);
      new_sel <= 2'b00;
      cfg_err <= 1'b0;
      cfg_ack <= 1'b0;
    end else if (take) begin
      pending <= 1'b0;
      cfg_ack <= ~cfg_ack;
    end else if (capture) begin
      // take the word one edge after the toggle was seen: a word written with its toggle has settled
      capture <= 1'b0;
      if (valid) begin
        pending <= 1'b1;
        new_n <= cfg_n;
        new_sel <= cfg_sel;
        cfg_err <= 1'b0;
      end else begin
        // refuse it and keep the old ratio
        cfg_err <= 1'b1;
        cfg_ack <= ~cfg_ack;
      end
    end else if (cfg_req != req_seen) begin
      // a toggle of the synchronised cfg_req is a request
      req_seen <= cfg_req;
      capture <= 1'b1;
    end
  end

endmodule
