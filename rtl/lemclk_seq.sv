// Start-up and relock sequencer.
//
// From reset we hold START, release it and then RSTB, and search BAND with injection off and VCTRL
// at VMID, by successive approximation on 32-cycle ring counts. Then we close tracking with the
// divider restarted on a REF edge, let the OFS search run while the injection-off loop settles,
// and turn injection on once a window counts right and steady. After the TRIM calibration, count
// windows run without end for the lock detector and to catch a lost injection. A mode change or a
// lost lock relocks from the mode's stored codes, and searches only near them when a check fails.
module lemclk_seq #(
  parameter int WINDOW          = 32,
  parameter int START_CYCLES    = 8,
  parameter int RSTB_DELAY      = 2,
  parameter int BAND_SETTLE     = 4,
  parameter int RELOCK_SETTLE   = 30,
  parameter int SETTLE_OFF      = 75,
  parameter int SETTLE_ON       = 40,
  parameter int SETTLE_RETRIES  = 4,
  parameter int BAND_NEAR_STEPS = 3,
  parameter int BAND_TOL_SHIFT  = 4,
  parameter int LOCK_TOL        = 2,
  parameter int INJ_TOL         = 1,
  parameter int INJ_RETRIES     = 2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        half,

  // register block
  input  logic              mode_write,
  input  logic              restart,
  input  logic              cal_en,
  input  logic              band_ovr,
  input  logic              ofs_ovr,
  input  logic              trim_ovr,
  input  logic              stored_valid,
  input  logic              stored_side,
  input  logic [3:0]        stored_band,
  input  logic [4:0]        stored_trim,
  input  logic [4:0]        stored_ofs,

  // ring cycle count
  output logic              win_start,
  input  logic              win_done,
  input  logic signed [13:0] win_count,
  input  logic              win_steady,
  output logic              win_end,
  output logic              count_ok,

  // offset search
  output logic              ofs_start,
  output logic              ofs_load,
  output logic [4:0]        ofs_load_code,
  input  logic              ofs_busy,

  // TRIM calibration
  input  logic [4:0]        trim_now,
  output logic              trim_load,
  output logic [4:0]        trim_load_code,
  output logic              trim_full,
  output logic              trim_verify,
  output logic              trim_side_known,
  output logic              trim_side,
  output logic              trim_background,
  input  logic              trim_done,
  input  logic              trim_failed,
  input  logic              trim_drift,

  // lock detector
  output logic              lock_armed,
  output logic              calibrated,

  // analog controls
  output logic              start,
  output logic              rstb,
  output logic              track_en,
  output logic              inj_en,
  output logic [3:0]        band,

  // status
  output logic              cal_done,
  output logic              cal_failed,
  output logic              ring_restarted,
  output logic              store,
  output logic [3:0]        state_code
);

  typedef enum logic [3:0] {
    ST_START       = 4'd0,
    ST_RSTB        = 4'd1,
    ST_BAND_SETTLE = 4'd2,
    ST_BAND_COUNT  = 4'd3,
    ST_SETTLE_OFF  = 4'd4,
    ST_SETTLE_ON   = 4'd5,
    ST_CAL         = 4'd6,
    ST_LOCK        = 4'd7,
    ST_FAILED      = 4'd8,
    ST_RELOCK      = 4'd9
  } state_t;

  typedef enum logic [1:0] {
    TASK_SEARCH    = 2'd0,
    TASK_NEIGHBOUR = 2'd1,
    TASK_CHECK     = 2'd2,
    TASK_NEAR      = 2'd3
  } band_task_t;

  localparam int LONGEST = (SETTLE_OFF > SETTLE_ON ? SETTLE_OFF : SETTLE_ON)
                        + START_CYCLES + RSTB_DELAY + BAND_SETTLE + RELOCK_SETTLE;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);
  localparam int OFF_WINDOW_AT = (SETTLE_OFF > WINDOW) ? WINDOW : SETTLE_OFF;
  localparam int RETRY_BITS = $clog2(SETTLE_RETRIES + 1);
  localparam int CAPTURE_BITS = $clog2(INJ_RETRIES + 1);

  state_t                state;
  band_task_t            band_task;
  logic [TIMER_BITS-1:0] timer;
  logic [3:0]            base;
  logic [1:0]            bit_index;
  logic                  fast_seen;
  logic signed [14:0]    err_fast, err_slow, err_last;
  logic                  walk_slower;
  logic [1:0]            steps;
  logic [RETRY_BITS-1:0] retries;
  logic [CAPTURE_BITS-1:0] captures;
  logic                  use_stored;

  assign state_code = state;

  // window ownership
  // The counter takes win_start one REF edge after we raise it, so a window that was running
  // before (the lock's, at a MODE write or restart, or the one a new start replaces) can still
  // end in the cycle where our own start is on its way. Only the window we started last counts.
  logic win_owned;

  assign win_end = win_done && win_owned && !win_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) win_owned <= 1'b0;
    else if (restart || mode_write) win_owned <= 1'b0;
    else if (win_start) win_owned <= 1'b1;
  end

  // count error
  logic [13:0]        target;
  logic signed [14:0] err, err_abs, err_last_abs, band_tol;
  logic               dead, inject_ok;

  always_comb begin
    target       = 14'(WINDOW) * {9'd0, half, 1'b0};
    err          = $signed({win_count[13], win_count}) - $signed({1'b0, target});
    err_abs      = (err < 0) ? -err : err;
    err_last_abs = (err_last < 0) ? -err_last : err_last;
    band_tol     = $signed({1'b0, target >> BAND_TOL_SHIFT});
    count_ok     = err_abs <= 15'(LOCK_TOL);
    inject_ok    = err_abs <= 15'(INJ_TOL) && win_steady;
    dead         = win_count < $signed({9'd0, half, 1'b0});
  end

  // band search step
  logic               keep;
  logic [3:0]         base_next;
  logic               fast_seen_next;
  logic signed [14:0] err_fast_next, err_slow_next;

  always_comb begin
    keep           = err >= 0;
    base_next      = keep ? band : base;
    fast_seen_next = fast_seen || keep;
    err_fast_next  = keep ? err : err_fast;
    err_slow_next  = keep ? err_slow : -err;
  end

  assign calibrated      = cal_done || !cal_en || trim_ovr;
  assign lock_armed      = state == ST_LOCK;
  assign trim_background = state == ST_LOCK && cal_done && cal_en && !trim_ovr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= ST_START;
      band_task       <= TASK_SEARCH;
      timer           <= TIMER_BITS'(START_CYCLES);
      base            <= '0;
      bit_index       <= '0;
      fast_seen       <= 1'b0;
      err_fast        <= '0;
      err_slow        <= '0;
      err_last        <= '0;
      walk_slower     <= 1'b0;
      steps           <= '0;
      retries         <= '0;
      captures        <= '0;
      use_stored      <= 1'b0;
      win_start       <= 1'b0;
      ofs_start       <= 1'b0;
      ofs_load        <= 1'b0;
      ofs_load_code   <= 5'd16;
      trim_load       <= 1'b0;
      trim_load_code  <= 5'd16;
      trim_full       <= 1'b0;
      trim_verify     <= 1'b0;
      trim_side_known <= 1'b0;
      trim_side       <= 1'b0;
      start           <= 1'b1;
      rstb            <= 1'b0;
      track_en        <= 1'b0;
      inj_en          <= 1'b0;
      band            <= 4'd8;
      cal_done        <= 1'b0;
      cal_failed      <= 1'b0;
      ring_restarted  <= 1'b0;
      store           <= 1'b0;
    end else begin
      win_start      <= 1'b0;
      ofs_start      <= 1'b0;
      ofs_load       <= 1'b0;
      trim_load      <= 1'b0;
      trim_full      <= 1'b0;
      trim_verify    <= 1'b0;
      ring_restarted <= 1'b0;
      store          <= 1'b0;

      if (restart) begin
        go_start();
      end else if (mode_write) begin
        // injection off at the edge where the mode changes
        state      <= ST_RELOCK;
        inj_en     <= 1'b0;
        track_en   <= 1'b0;
        cal_done   <= 1'b0;
        cal_failed <= 1'b0;
      end else begin
        case (state)

          // ring start
          ST_START: begin
            if (timer > 1) begin
              timer <= timer - 1'b1;
            end else begin
              start <= 1'b0;
              state <= ST_RSTB;
              timer <= TIMER_BITS'(RSTB_DELAY);
            end
          end

          ST_RSTB: begin
            if (timer > 1) begin
              timer <= timer - 1'b1;
            end else begin
              rstb <= 1'b1;
              if (band_ovr) settle_off();
              else search_band();
            end
          end

          // band windows
          ST_BAND_SETTLE: begin
            if (timer > 1) begin
              timer <= timer - 1'b1;
            end else begin
              win_start <= 1'b1;
              state     <= ST_BAND_COUNT;
            end
          end

          ST_BAND_COUNT: begin
            if (win_end) begin
              if (dead) begin
                // ring stopped or never started
                ring_restarted <= 1'b1;
                go_start();
              end else begin
                case (band_task)
                  TASK_SEARCH: begin
                    base      <= base_next;
                    fast_seen <= fast_seen_next;
                    err_fast  <= err_fast_next;
                    err_slow  <= err_slow_next;
                    if (bit_index != 2'd0) begin
                      band      <= base_next | (4'd1 << (bit_index - 2'd1));
                      bit_index <= bit_index - 2'd1;
                      band_window(TIMER_BITS'(BAND_SETTLE));
                    end else if (base_next == 4'd0 && !fast_seen_next) begin
                      band      <= 4'd0;
                      band_task <= TASK_NEIGHBOUR;
                      band_window(TIMER_BITS'(BAND_SETTLE));
                    end else if (base_next == 4'd15) begin
                      band <= 4'd15;
                      settle_off();
                    end else begin
                      band <= (err_slow_next < err_fast_next) ? base_next + 4'd1 : base_next;
                      settle_off();
                    end
                  end

                  TASK_NEIGHBOUR: begin
                    band <= (err >= 0 && err_slow < err) ? 4'd1 : 4'd0;
                    settle_off();
                  end

                  TASK_CHECK: begin
                    if (err_abs <= band_tol
                        || (err > 0 && band == 4'd15) || (err < 0 && band == 4'd0)) begin
                      settle_off();
                    end else begin
                      walk_slower <= err > 0;
                      err_last    <= err;
                      steps       <= 2'd1;
                      band        <= (err > 0) ? band + 4'd1 : band - 4'd1;
                      band_task   <= TASK_NEAR;
                      band_window(TIMER_BITS'(BAND_SETTLE));
                    end
                  end

                  TASK_NEAR: begin
                    if (walk_slower ? err <= 0 : err >= 0) begin
                      // crossed, nearer of the last two bands
                      if (err_abs > err_last_abs)
                        band <= walk_slower ? band - 4'd1 : band + 4'd1;
                      settle_off();
                    end else if (steps == 2'(BAND_NEAR_STEPS)) begin
                      search_band();
                    end else if (walk_slower ? band == 4'd15 : band == 4'd0) begin
                      settle_off();
                    end else begin
                      err_last <= err;
                      steps    <= steps + 1'b1;
                      band     <= walk_slower ? band + 4'd1 : band - 4'd1;
                      band_window(TIMER_BITS'(BAND_SETTLE));
                    end
                  end

                  default: ;
                endcase
              end
            end
          end

          // injection-off settling, offset search alongside
          ST_SETTLE_OFF: begin
            rstb <= 1'b1;
            if (timer != '0) timer <= timer - 1'b1;
            if (timer == TIMER_BITS'(OFF_WINDOW_AT)) win_start <= 1'b1;
            if (win_end) begin
              if (inject_ok && !ofs_busy) begin
                inj_en    <= 1'b1;
                state     <= ST_SETTLE_ON;
                timer     <= TIMER_BITS'(SETTLE_ON);
                win_start <= 1'b1;
              end else if (retries != RETRY_BITS'(SETTLE_RETRIES)) begin
                retries   <= retries + 1'b1;
                win_start <= 1'b1;
              end else if (band_ovr) begin
                retries   <= '0;
                win_start <= 1'b1;
              end else begin
                // no count in reach, search again
                track_en <= 1'b0;
                search_band();
              end
            end
          end

          // With injection on every REF period holds exactly N ring cycles, so a wrong window
          // means the injected edge is not being captured and we settle again without it.
          ST_SETTLE_ON: begin
            if (win_end && !count_ok) begin
              retry_injection();
            end else begin
              if (win_end) win_start <= 1'b1;
              if (timer > 1) begin
                timer <= timer - 1'b1;
              end else if (cal_en && !trim_ovr) begin
                state           <= ST_CAL;
                trim_full       <= !use_stored;
                trim_verify     <= use_stored;
                trim_load_code  <= stored_trim;
                trim_side_known <= 1'b1;
                trim_side       <= stored_side;
              end else begin
                state     <= ST_LOCK;
                win_start <= 1'b1;
              end
            end
          end

          // calibration
          ST_CAL: begin
            if (win_end && !count_ok) begin
              retry_injection();
            end else if (trim_done) begin
              if (trim_failed) begin
                cal_failed <= 1'b1;
                state      <= ST_FAILED;
              end else begin
                cal_done  <= 1'b1;
                store     <= 1'b1;
                state     <= ST_LOCK;
                win_start <= 1'b1;
              end
            end else if (win_end) begin
              win_start <= 1'b1;
            end
          end

          // count windows for the lock detector
          ST_LOCK: begin
            if (win_end && !count_ok) begin
              relock();
            end else if (trim_drift && trim_background) begin
              state           <= ST_CAL;
              cal_done        <= 1'b0;
              trim_verify     <= 1'b1;
              trim_load_code  <= trim_now;
              trim_side_known <= 1'b0;
            end else if (win_end) begin
              win_start <= 1'b1;
            end
          end

          ST_FAILED: ;

          // stored codes of the mode in use
          ST_RELOCK: begin
            use_stored     <= stored_valid;
            trim_load      <= 1'b1;
            trim_load_code <= stored_valid ? stored_trim : 5'd16;
            ofs_load       <= 1'b1;
            ofs_load_code  <= stored_valid ? stored_ofs : 5'd16;
            start          <= 1'b0;
            rstb           <= 1'b1;
            if (band_ovr) begin
              settle_off();
              ofs_start <= !ofs_ovr && !stored_valid;
            end else if (stored_valid) begin
              band      <= stored_band;
              band_task <= TASK_CHECK;
              band_window(TIMER_BITS'(RELOCK_SETTLE));
            end else begin
              search_band();
            end
          end

          default: go_start();
        endcase
      end
    end
  end

  // state entries
  task automatic go_start();
    state      <= ST_START;
    timer      <= TIMER_BITS'(START_CYCLES);
    start      <= 1'b1;
    rstb       <= 1'b0;
    track_en   <= 1'b0;
    inj_en     <= 1'b0;
    band       <= 4'd8;
    use_stored <= 1'b0;
    cal_done   <= 1'b0;
    cal_failed <= 1'b0;
    trim_load      <= 1'b1;
    trim_load_code <= 5'd16;
    ofs_load       <= 1'b1;
    ofs_load_code  <= 5'd16;
  endtask

  // injection not captured, settle again
  task automatic retry_injection();
    if (captures == CAPTURE_BITS'(INJ_RETRIES)) begin
      relock();
    end else begin
      state          <= ST_SETTLE_OFF;
      inj_en         <= 1'b0;
      timer          <= TIMER_BITS'(SETTLE_OFF);
      retries        <= '0;
      captures       <= captures + 1'b1;
      trim_load      <= 1'b1;
      trim_load_code <= use_stored ? stored_trim : 5'd16;
    end
  endtask

  task automatic relock();
    state    <= ST_RELOCK;
    inj_en   <= 1'b0;
    track_en <= 1'b0;
    cal_done <= 1'b0;
  endtask

  task automatic band_window(input logic [TIMER_BITS-1:0] settle);
    state <= ST_BAND_SETTLE;
    timer <= settle;
  endtask

  task automatic search_band();
    band      <= 4'd8;
    base      <= 4'd0;
    bit_index <= 2'd3;
    fast_seen <= 1'b0;
    band_task <= TASK_SEARCH;
    band_window(TIMER_BITS'(BAND_SETTLE));
  endtask

  // The divider is held for the first cycle of tracking, so that the PFD starts on a REF edge.
  // A free-running divider would leave up to a whole REF period of phase for the injection-off
  // loop to pull in.
  task automatic settle_off();
    state    <= ST_SETTLE_OFF;
    track_en <= 1'b1;
    rstb     <= 1'b0;
    timer    <= TIMER_BITS'(SETTLE_OFF);
    retries  <= '0;
    captures <= '0;
    if (!ofs_ovr && !use_stored) ofs_start <= 1'b1;
  endtask

endmodule
