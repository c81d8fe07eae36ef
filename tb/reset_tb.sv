// Reset test
`timescale 1ps / 1ps
module reset_tb;

  parameter ICP_TABLE = "icp_table.mem";

  logic       fb = 1'b0;
  logic       rst_n;
  logic       inwin, refwin, lor, fbdead, vhi, vlo, heal;
  logic [4:0] cfg_n;
  logic [1:0] cfg_sel;
  logic       cfg_req;

  logic [3:0] b;
  logic [2:0] p, s, icp;
  logic [1:0] sel;
  logic       gate_l, hold_l, clr, heal_clr;
  logic       status_locked, status_lor, status_fbdead, status_heal;
  logic [3:0] status_heal_count, status_band;
  logic [2:0] status_icp, status_state;
  logic       status_cfg_err, status_cal_fail, cfg_ack;

  logic [2:0] codes [16];
  int unknown_bits = 0;
  int value_errors = 0;
  int checks = 0;

  jorvane_logic #(.ICP_TABLE(ICP_TABLE)) dut (.*);

  // every output bit, as one vector
  wire [47:0] outputs = {b, p, s, icp, sel, gate_l, hold_l, clr, heal_clr, status_locked, status_lor,
                         status_fbdead, status_heal, status_heal_count, status_band, status_icp, status_state,
                         status_cfg_err, status_cal_fail, cfg_ack};

  task automatic check(input string moment);
    int bad = 0;
    checks++;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        bad++;
    if (bad != 0)
      $display("reset test: %0d unknown output bits %s (%b)", bad, moment, outputs);
    unknown_bits += bad;

    // reset values: hold, gate off, band 1000, N = 16, the table's pump code
    if (b !== 4'd8 || p !== 3'd4 || s !== 3'd0 || sel !== 2'b00 || gate_l !== 1'b0 || hold_l !== 1'b1 ||
        clr !== 1'b0 || heal_clr !== 1'b0 || icp !== codes[8] || status_locked !== 1'b0) begin
      $display("reset test: wrong reset value %s: b=%b p=%b s=%b sel=%b gate_l=%b hold_l=%b clr=%b icp=%b",
               moment, b, p, s, sel, gate_l, hold_l, clr, icp);
      value_errors++;
    end
  endtask

  task automatic fb_cycle;
    #2000 fb = 1'b1;
    #2000 fb = 1'b0;
  endtask

  initial begin
    $readmemb(ICP_TABLE, codes);

    // assert reset with every input unknown and no clock
    {inwin, refwin, lor, fbdead, vhi, vlo, heal, cfg_n, cfg_sel, cfg_req} = 'x;
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #1000 check("after an unclocked reset");

    // clock it in reset, inputs still unknown
    repeat (4) begin
      fb_cycle();
      check("in reset with fb running");
    end

    // release on known inputs; the outputs stay at reset values until the synchronisers pass
    {inwin, refwin, lor, fbdead, vhi, vlo, heal, cfg_req} = '0;
    cfg_n = 5'd16;
    cfg_sel = 2'b00;
    #500 rst_n = 1'b1;
    repeat (2) begin
      fb_cycle();
      check("on release");
    end

    // run a while and look for unknowns alone
    repeat (40) begin
      fb_cycle();
      checks++;
      for (int k = 0; k < $bits(outputs); k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
          unknown_bits++;
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    $display("reset_value_errors = %0d", value_errors);
    $finish;
  end

endmodule
