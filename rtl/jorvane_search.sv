// Band search
module jorvane_search
  import jorvane_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       refwin,
  input  logic       refwin_rise,
  input  logic       refwin_fall,
  output logic [3:0] band,
  output logic       done,
  output logic       cal_fail
);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    ARM   = 2'd1,
    WAIT  = 2'd2,
    COUNT = 2'd3
  } phase_t;

  localparam logic [7:0] TARGET = 8'(SEARCH_TARGET);
  localparam logic [7:0] MARGIN = 8'(CAL_MARGIN);

  phase_t phase;
  logic [2:0] step;
  logic [7:0] count;
  logic [7:0] count_high;
  logic       have_high;

  logic [3:0] trial_bit;
  logic       too_fast;
  logic [7:0] miss_low;
  logic [7:0] miss_high;
  logic       pick_high;
  logic [3:0] chosen;
  logic [7:0] count_chosen;
  logic       fail;

  // bit under trial, and the verdict on the count just made
  assign trial_bit = 4'b1000 >> step;
  assign too_fast = (count > TARGET);

  // choose the nearer of the two bracketing bands
  assign miss_low = (count > TARGET) ? count - TARGET : TARGET - count;
  assign miss_high = (count_high > TARGET) ? count_high - TARGET : TARGET - count_high;
  assign pick_high = have_high && (miss_high < miss_low);
  assign chosen = pick_high ? band + 1'b1 : band;
  assign count_chosen = pick_high ? count_high : count;

  // flag an end band that misses the target by more than the margin
  assign fail = ((chosen == 4'd15) && (count_chosen + MARGIN < TARGET)) ||
                ((chosen == 4'd0) && (count_chosen > TARGET + MARGIN));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= '0;
      count <= '0;
      count_high <= '0;
      have_high <= 1'b0;
      band <= 4'(BAND_RESET);
      done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase <= IDLE;
      end else if (start) begin
        phase <= ARM;
        step <= '0;
        have_high <= 1'b0;
        band <= 4'(BAND_RESET);
      end else begin
        case (phase)
          // skip a window already running: the ring and vctrl settle while refwin is low
          ARM: if (refwin_fall) phase <= WAIT;

          WAIT: if (refwin_rise) begin
            phase <= COUNT;
            count <= 8'd1;
          end

          COUNT: begin
            if (refwin && count != 8'hff)
              count <= count + 1'b1;
            if (refwin_fall) begin
              if (step < 3'd4) begin
                // binary step: drop the trial bit if too fast, then try the next
                if (too_fast) begin
                  band <= (band & ~trial_bit) | (trial_bit >> 1);
                  count_high <= count;
                  have_high <= 1'b1;
                end else begin
                  band <= band | (trial_bit >> 1);
                end
                step <= step + 1'b1;
                phase <= WAIT;
              end else begin
                // fifth count done: settle on a band
                band <= chosen;
                cal_fail <= fail;
                done <= 1'b1;
                phase <= IDLE;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
