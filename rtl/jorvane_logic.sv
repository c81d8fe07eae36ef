// Jorvane control logic
module jorvane_logic
  import jorvane_pkg::*;
#(
  parameter ICP_TABLE = "icp_table.mem"
) (
  input  logic       fb,
  input  logic       rst_n,

  // loop monitors
  input  logic       inwin,
  input  logic       refwin,
  input  logic       lor,
  input  logic       fbdead,
  input  logic       vhi,
  input  logic       vlo,
  input  logic       heal,

  // SoC configuration
  input  logic [4:0] cfg_n,
  input  logic [1:0] cfg_sel,
  input  logic       cfg_req,

  // loop controls
  output logic [3:0] b,
  output logic [2:0] p,
  output logic [2:0] s,
  output logic [2:0] icp,
  output logic [1:0] sel,
  output logic       gate_l,
  output logic       hold_l,
  output logic       clr,
  output logic       heal_clr,

  // SoC status
  output logic       status_locked,
  output logic       status_lor,
  output logic       status_fbdead,
  output logic       status_heal,
  output logic [3:0] status_heal_count,
  output logic [3:0] status_band,
  output logic [2:0] status_icp,
  output logic [2:0] status_state,
  output logic       status_cfg_err,
  output logic       status_cal_fail,
  output logic       cfg_ack
);

  logic       rst_sync_n;
  logic [6:0] flags;
  logic       inwin_s, refwin_s, lor_s, fbdead_s, vhi_s, vlo_s, heal_s;
  logic       cfg_req_s;

  logic       refwin_last;
  logic       refwin_rise, refwin_fall;
  logic [3:0] search_band;
  logic       search_done, search_fail, search_start, search_abort;
  logic       lock_ok, lock_lost, lock_clear;
  logic       step_up, step_down, rail_clear;
  logic       cfg_pending, cfg_take, cfg_err;
  logic [4:0] cfg_new_n;
  logic [1:0] cfg_new_sel;
  logic [4:0] n;
  logic       cal_fail;
  logic       heal_seen;
  logic [3:0] heal_events;
  logic       lor_held, fbdead_held;
  state_t     state;

  // reset: asserted at once, released on fb
  jorvane_reset u_reset (
    .clk(fb), .rst_n(rst_n), .rst_sync_n(rst_sync_n)
  );

  // bring every flag through two flops
  jorvane_sync #(.WIDTH(7)) u_sync_flags (
    .clk(fb), .rst_n(rst_sync_n),
    .d({inwin, refwin, lor, fbdead, vhi, vlo, heal}), .q(flags)
  );
  assign {inwin_s, refwin_s, lor_s, fbdead_s, vhi_s, vlo_s, heal_s} = flags;

  // pass cfg_req alone: cfg_n and cfg_sel are held until cfg_ack, and read an edge after the toggle
  jorvane_sync #(.WIDTH(1)) u_sync_req (
    .clk(fb), .rst_n(rst_sync_n), .d(cfg_req), .q(cfg_req_s)
  );

  // refwin edges for the search and the time-outs
  always_ff @(posedge fb or negedge rst_sync_n) begin
    if (!rst_sync_n)
      refwin_last <= 1'b0;
    else
      refwin_last <= refwin_s;
  end
  assign refwin_rise = refwin_s && !refwin_last;
  assign refwin_fall = !refwin_s && refwin_last;

  jorvane_search u_search (
    .clk(fb), .rst_n(rst_sync_n),
    .start(search_start), .abort(search_abort),
    .refwin(refwin_s), .refwin_rise(refwin_rise), .refwin_fall(refwin_fall),
    .band(search_band), .done(search_done), .cal_fail(search_fail)
  );

  jorvane_lockdet u_lockdet (
    .clk(fb), .rst_n(rst_sync_n), .clear(lock_clear), .inwin(inwin_s),
    .locked(lock_ok), .lost(lock_lost)
  );

  jorvane_rail u_rail (
    .clk(fb), .rst_n(rst_sync_n), .clear(rail_clear), .vhi(vhi_s), .vlo(vlo_s),
    .step_up(step_up), .step_down(step_down)
  );

  jorvane_cfg u_cfg (
    .clk(fb), .rst_n(rst_sync_n),
    .cfg_req(cfg_req_s), .cfg_n(cfg_n), .cfg_sel(cfg_sel), .take(cfg_take),
    .pending(cfg_pending), .new_n(cfg_new_n), .new_sel(cfg_new_sel),
    .cfg_err(cfg_err), .cfg_ack(cfg_ack)
  );

  jorvane_ctrl #(.ICP_TABLE(ICP_TABLE)) u_ctrl (
    .clk(fb), .rst_n(rst_sync_n),
    .refwin_rise(refwin_rise), .refwin_fall(refwin_fall), .lor(lor_s), .fbdead(fbdead_s),
    .search_band(search_band), .search_done(search_done), .search_fail(search_fail),
    .lock_ok(lock_ok), .lock_lost(lock_lost), .step_up(step_up), .step_down(step_down),
    .search_start(search_start), .search_abort(search_abort),
    .lock_clear(lock_clear), .rail_clear(rail_clear),
    .cfg_pending(cfg_pending), .cfg_new_n(cfg_new_n), .cfg_new_sel(cfg_new_sel), .cfg_take(cfg_take),
    .b(b), .n(n), .icp(icp), .sel(sel), .gate_l(gate_l), .hold_l(hold_l), .clr(clr),
    .cal_fail(cal_fail), .state(state)
  );

  jorvane_heal u_heal (
    .clk(fb), .rst_n(rst_sync_n), .heal(heal_s),
    .heal_clr(heal_clr), .seen(heal_seen), .events(heal_events)
  );

  // N = 4P + S with S = N mod 4, so S <= P over the whole range
  assign p = n[4:2];
  assign s = {1'b0, n[1:0]};

  // status: the controls' own registers, and the sticky flags
  assign status_locked = gate_l;
  assign status_band = b;
  assign status_icp = icp;
  assign status_state = state;
  assign status_cfg_err = cfg_err;
  assign status_cal_fail = cal_fail;
  assign status_heal = heal_seen;
  assign status_heal_count = heal_events;

  // flag lor and fbdead as soon as they pass the synchroniser, and hold them until the loop locks again
  always_ff @(posedge fb or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lor_held <= 1'b0;
      fbdead_held <= 1'b0;
    end else begin
      if (lor_s)
        lor_held <= 1'b1;
      else if (state == ST_LOCKED)
        lor_held <= 1'b0;
      if (fbdead_s)
        fbdead_held <= 1'b1;
      else if (state == ST_LOCKED)
        fbdead_held <= 1'b0;
    end
  end

  assign status_lor = lor_s || lor_held;
  assign status_fbdead = fbdead_s || fbdead_held;

endmodule
