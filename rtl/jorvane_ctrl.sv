// Loop sequencer
module jorvane_ctrl
  import jorvane_pkg::*;
#(
  parameter ICP_TABLE = "icp_table.mem"
) (
  input  logic       clk,
  input  logic       rst_n,

  // synchronised monitor flags
  input  logic       refwin_rise,
  input  logic       refwin_fall,
  input  logic       lor,
  input  logic       fbdead,

  // band search, lock detector and rail filter
  input  logic [3:0] search_band,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_ok,
  input  logic       lock_lost,
  input  logic       step_up,
  input  logic       step_down,
  output logic       search_start,
  output logic       search_abort,
  output logic       lock_clear,
  output logic       rail_clear,

  // configuration
  input  logic       cfg_pending,
  input  logic [4:0] cfg_new_n,
  input  logic [1:0] cfg_new_sel,
  output logic       cfg_take,

  // loop controls
  output logic [3:0] b,
  output logic [4:0] n,
  output logic [2:0] icp,
  output logic [1:0] sel,
  output logic       gate_l,
  output logic       hold_l,
  output logic       clr,

  // status
  output logic       cal_fail,
  output state_t     state
);

  localparam int TIMER_BITS = $clog2(GATE_WAIT_CYCLES + CLR_CYCLES + 1);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT_REFWIN + 1);
  localparam int GAP_BITS = $clog2(SEL_GAP_CYCLES + 1);
  localparam int SHUT_BITS = $clog2(GATE_WAIT_CYCLES + 1);

  logic [2:0] codes [16];

  logic [TIMER_BITS-1:0]   timer;
  logic [TIMEOUT_BITS-1:0] timeout;
  logic [GAP_BITS-1:0]     gap;
  logic [SHUT_BITS-1:0]    shut;
  logic                    n_moved;

  state_t                  state_next;
  logic [3:0]              b_next;
  logic [4:0]              n_next;
  logic [1:0]              sel_next;
  logic                    gate_next;
  logic                    hold_next;
  logic                    clr_next;
  logic                    fail_next;
  logic [TIMER_BITS-1:0]   timer_next;
  logic [TIMEOUT_BITS-1:0] timeout_next;
  logic                    n_moved_next;

  logic refwin_edge;
  logic lost_any;
  logic may_apply;
  logic timed_out;

  // pump code of each band, one table for every corner
  initial $readmemb(ICP_TABLE, codes);

  assign refwin_edge = refwin_rise || refwin_fall;
  assign lost_any = lor || fbdead;
  assign may_apply = cfg_pending && (gap == GAP_BITS'(SEL_GAP_CYCLES)) && (shut == SHUT_BITS'(GATE_WAIT_CYCLES));
  assign timed_out = (timeout == TIMEOUT_BITS'(TIMEOUT_REFWIN));

  always_comb begin
    state_next = state;
    b_next = b;
    n_next = n;
    sel_next = sel;
    clr_next = 1'b0;
    fail_next = cal_fail;
    timer_next = timer;
    timeout_next = (refwin_rise && !timed_out) ? timeout + 1'b1 : timeout;
    n_moved_next = n_moved;
    search_start = 1'b0;
    search_abort = 1'b0;
    lock_clear = 1'b0;
    rail_clear = 1'b0;
    cfg_take = 1'b0;

    case (state)
      ST_START: begin
        state_next = ST_SEARCH;
        search_start = 1'b1;
        if (may_apply) begin
          n_next = cfg_new_n;
          sel_next = cfg_new_sel;
          cfg_take = 1'b1;
        end
      end

      ST_SEARCH: begin
        b_next = search_band;
        if (may_apply) begin
          // a new ratio moves the target: search again
          n_next = cfg_new_n;
          sel_next = cfg_new_sel;
          cfg_take = 1'b1;
          search_start = 1'b1;
        end else if (search_done && search_fail) begin
          state_next = ST_CAL_FAIL;
          fail_next = 1'b1;
          timeout_next = '0;
        end else if (search_done) begin
          state_next = ST_LOCKING;
          fail_next = 1'b0;
          timeout_next = '0;
          lock_clear = 1'b1;
          rail_clear = 1'b1;
        end
      end

      ST_LOCKING: begin
        if (cfg_pending) begin
          state_next = ST_CHANGE;
          timer_next = '0;
        end else if (lock_ok) begin
          state_next = ST_LOCKED;
        end else if (step_up || step_down) begin
          // vctrl sat on a rail: one band the other way, then lock again
          if (step_up && b != 4'd15)
            b_next = b + 1'b1;
          else if (step_down && b != 4'd0)
            b_next = b - 1'b1;
          rail_clear = 1'b1;
          lock_clear = 1'b1;
        end else if (timed_out) begin
          state_next = ST_SEARCH;
          search_start = 1'b1;
        end
      end

      ST_LOCKED: begin
        if (lock_lost) begin
          state_next = ST_LOCKING;
          timeout_next = '0;
          rail_clear = 1'b1;
        end else if (cfg_pending) begin
          state_next = ST_CHANGE;
          timer_next = '0;
        end
      end

      // apply behind the shut gate, then give the post-divider's synchronisers time before relocking
      ST_CHANGE: begin
        if (timer == '0) begin
          if (may_apply) begin
            n_next = cfg_new_n;
            sel_next = cfg_new_sel;
            n_moved_next = (cfg_new_n != n);
            cfg_take = 1'b1;
            timer_next = timer + 1'b1;
          end
        end else if (timer == TIMER_BITS'(GATE_WAIT_CYCLES)) begin
          state_next = ST_LOCKING;
          timeout_next = '0;
          if (n_moved) begin
            lock_clear = 1'b1;
            rail_clear = 1'b1;
          end
        end else begin
          timer_next = timer + 1'b1;
        end
      end

      // hold and gate are set on entry; clr follows a cycle later
      ST_LOST: begin
        timer_next = timer + 1'b1;
        clr_next = (timer < TIMER_BITS'(CLR_CYCLES));
        if (timer == TIMER_BITS'(CLR_CYCLES))
          state_next = ST_WAIT_REF;
        if (may_apply) begin
          n_next = cfg_new_n;
          sel_next = cfg_new_sel;
          cfg_take = 1'b1;
        end
      end

      // the reference runs again once refwin moves
      ST_WAIT_REF: begin
        if (may_apply) begin
          n_next = cfg_new_n;
          sel_next = cfg_new_sel;
          cfg_take = 1'b1;
        end
        if (refwin_edge && lost_any) begin
          state_next = ST_LOST;
          timer_next = '0;
        end else if (refwin_edge) begin
          state_next = ST_SEARCH;
          search_start = 1'b1;
        end
      end

      // retry now and then; a new ratio retries at once
      ST_CAL_FAIL: begin
        if (may_apply) begin
          n_next = cfg_new_n;
          sel_next = cfg_new_sel;
          cfg_take = 1'b1;
          state_next = ST_SEARCH;
          search_start = 1'b1;
        end else if (timed_out) begin
          state_next = ST_SEARCH;
          search_start = 1'b1;
        end
      end

      default: state_next = ST_START;
    endcase

    // a lost reference or feedback overrides every state but its own
    if (lost_any && state != ST_LOST && state != ST_WAIT_REF) begin
      state_next = ST_LOST;
      b_next = b;
      n_next = n;
      sel_next = sel;
      clr_next = 1'b0;
      timer_next = '0;
      n_moved_next = n_moved;
      search_start = 1'b0;
      search_abort = 1'b1;
      lock_clear = 1'b1;
      cfg_take = 1'b0;
    end
  end

  // the loop drives vctrl only while locking, locked or changing ratio; the tile sees its clock only in lock
  assign hold_next = !(state_next == ST_LOCKING || state_next == ST_LOCKED || state_next == ST_CHANGE);
  assign gate_next = (state_next == ST_LOCKED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ST_START;
      b <= 4'(BAND_RESET);
      n <= 5'(N_RESET);
      icp <= codes[BAND_RESET];
      sel <= 2'b00;
      gate_l <= 1'b0;
      hold_l <= 1'b1;
      clr <= 1'b0;
      cal_fail <= 1'b0;
      timer <= '0;
      timeout <= '0;
      gap <= GAP_BITS'(SEL_GAP_CYCLES);
      shut <= SHUT_BITS'(GATE_WAIT_CYCLES);
      n_moved <= 1'b0;
    end else begin
      state <= state_next;
      b <= b_next;
      n <= n_next;
      icp <= codes[b_next];
      sel <= sel_next;
      gate_l <= gate_next;
      hold_l <= hold_next;
      clr <= clr_next;
      cal_fail <= fail_next;
      timer <= timer_next;
      timeout <= timeout_next;
      n_moved <= n_moved_next;
      if (gate_l)
        shut <= '0;
      else if (shut != SHUT_BITS'(GATE_WAIT_CYCLES))
        shut <= shut + 1'b1;
      if (cfg_take)
        gap <= '0;
      else if (gap != GAP_BITS'(SEL_GAP_CYCLES))
        gap <= gap + 1'b1;
    end
  end

endmodule
