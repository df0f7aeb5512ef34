// Static offset calibration of TRIM from the sampler's decisions, injection on.
//
// A decision of 1 means the injected edge is late, so TRIM must go down, and since a TRIM step
// reaches the sampler only through the tracking loop, every change is followed by WAIT ignored
// cycles and then a majority of VOTE. The full search is a 5-bit successive approximation that
// ends with both neighbours of the null voted on, and keeps the one nearer an even split. A verify
// checks a stored code and walks at most NEAR_STEPS codes when the null has moved past it. Once
// frozen, a background vote of BG_VOTE moves TRIM one code when BG_THRESHOLD agree, and drift is
// flagged once TRIM lies DRIFT_CODES beyond the pair of codes about the null.
module lemclk_trim_cal #(
  parameter int WAIT         = 48,
  parameter int VOTE         = 8,
  parameter int BG_VOTE      = 64,
  parameter int BG_THRESHOLD = 48,
  parameter int NEAR_STEPS   = 3,
  parameter int DRIFT_CODES  = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  input  logic       load,
  input  logic [4:0] load_code,
  input  logic       start_full,
  input  logic       start_verify,
  input  logic       side_known,
  input  logic       side_init,
  input  logic       background,
  output logic [4:0] trim,
  output logic       done,
  output logic       failed,
  output logic       side,        // 1: the kept code lies above the null
  output logic       drift,
  output logic [3:0] state_code
);

  localparam int TIMER_BITS = $clog2(((WAIT > BG_VOTE) ? WAIT : BG_VOTE) + 1);
  localparam int VOTE_BITS  = $clog2(VOTE + 1);
  localparam int BG_BITS    = $clog2(BG_VOTE + 1);
  localparam int STEP_BITS  = $clog2(NEAR_STEPS + 1);
  localparam logic [VOTE_BITS-1:0] HALF = VOTE_BITS'(VOTE / 2);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    SAR_WAIT    = 4'd1,
    SAR_VOTE    = 4'd2,
    ZERO_WAIT   = 4'd3,
    ZERO_VOTE   = 4'd4,
    VERIFY_WAIT = 4'd5,
    VERIFY_VOTE = 4'd6,
    NEAR_WAIT   = 4'd7,
    NEAR_VOTE   = 4'd8,
    FINAL_WAIT  = 4'd9,
    FROZEN      = 4'd10,
    BG_WAIT     = 4'd11,
    BG_COUNT    = 4'd12
  } state_t;

  state_t                state;
  logic [4:0]            frozen;
  logic [TIMER_BITS-1:0] timer;
  logic [VOTE_BITS-1:0]  ones;
  logic [BG_BITS-1:0]    bg_ones;
  logic [4:0]            base;
  logic [2:0]            bit_index;
  logic                  low_seen;
  logic [VOTE_BITS-1:0]  votes_low, votes_high;
  logic                  walk_down;
  logic [VOTE_BITS-1:0]  votes_last;
  logic [STEP_BITS-1:0]  steps;

  assign state_code = state;

  // votes
  logic [VOTE_BITS-1:0] ones_now;
  logic [BG_BITS-1:0]   bg_ones_now;
  logic                 vote_down, vote_up;

  always_comb begin
    ones_now    = ones + VOTE_BITS'(decision);
    bg_ones_now = bg_ones + BG_BITS'(decision);
    vote_down   = ones_now > HALF;
    vote_up     = ones_now < HALF;
  end

  // neighbour compare
  // Keep the upper code only when its vote is strictly nearer an even split, so a noiseless run
  // (0 of VOTE below, VOTE of VOTE above) stays on the lower code.
  function automatic logic upper_nearer(input logic [VOTE_BITS-1:0] low_ones,
                                        input logic [VOTE_BITS-1:0] high_ones);
    return (high_ones - HALF) < (HALF - low_ones);
  endfunction

  // SAR step
  logic [4:0] sar_base_next;
  logic       sar_keep;

  always_comb begin
    sar_keep      = !vote_down;
    sar_base_next = sar_keep ? trim : base;
  end

  // walk end
  logic       keep_upper;
  logic [4:0] near_code;

  always_comb begin
    keep_upper = walk_down ? upper_nearer(ones_now, votes_last) : upper_nearer(votes_last, ones_now);
    if (walk_down) near_code = keep_upper ? trim + 5'd1 : trim;
    else near_code = keep_upper ? trim : trim - 5'd1;
  end

  // drift from the pair of codes about the null
  // A noiseless vote cannot tell which code of the pair is nearer, so the background vote may
  // settle on either, and we measure the drift from the pair rather than from the frozen code.
  logic signed [6:0] pair_low;

  always_comb pair_low = $signed({2'b00, frozen}) - $signed({6'd0, side});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      trim       <= 5'd16;
      timer      <= '0;
      ones       <= '0;
      bg_ones    <= '0;
      base       <= '0;
      bit_index  <= '0;
      low_seen   <= 1'b0;
      votes_low  <= '0;
      votes_high <= '0;
      walk_down  <= 1'b0;
      votes_last <= '0;
      steps      <= '0;
      done       <= 1'b0;
      failed     <= 1'b0;
      side       <= 1'b0;
      frozen     <= 5'd16;
      drift      <= 1'b0;
    end else begin
      done  <= 1'b0;
      drift <= background
               && ($signed({2'b00, trim}) <= pair_low - 7'(DRIFT_CODES)
                   || $signed({2'b00, trim}) >= pair_low + 7'(DRIFT_CODES + 1));

      if (load) begin
        state  <= IDLE;
        trim   <= load_code;
        frozen <= load_code;
        failed <= 1'b0;
      end else if (start_full) begin
        state     <= SAR_WAIT;
        trim      <= 5'd16;
        base      <= '0;
        bit_index <= 3'd4;
        low_seen  <= 1'b0;
        timer     <= TIMER_BITS'(WAIT);
        failed    <= 1'b0;
      end else if (start_verify) begin
        state  <= VERIFY_WAIT;
        trim   <= load_code;
        side   <= side_init;
        timer  <= TIMER_BITS'(WAIT);
        failed <= 1'b0;
      end else begin
        case (state)

          // full search
          SAR_WAIT, ZERO_WAIT, VERIFY_WAIT, NEAR_WAIT, FINAL_WAIT, BG_WAIT: begin
            if (timer > 1) begin
              timer <= timer - 1'b1;
            end else begin
              ones    <= '0;
              bg_ones <= '0;
              case (state)
                SAR_WAIT:    begin state <= SAR_VOTE;    timer <= TIMER_BITS'(VOTE); end
                ZERO_WAIT:   begin state <= ZERO_VOTE;   timer <= TIMER_BITS'(VOTE); end
                VERIFY_WAIT: begin state <= VERIFY_VOTE; timer <= TIMER_BITS'(VOTE); end
                NEAR_WAIT:   begin state <= NEAR_VOTE;   timer <= TIMER_BITS'(VOTE); end
                BG_WAIT:     begin state <= BG_COUNT;    timer <= TIMER_BITS'(BG_VOTE); end
                default: begin
                  state  <= FROZEN;
                  frozen <= trim;
                  done   <= 1'b1;
                end
              endcase
            end
          end

          SAR_VOTE: begin
            if (timer > 1) begin
              ones  <= ones_now;
              timer <= timer - 1'b1;
            end else begin
              base <= sar_base_next;
              if (sar_keep) begin
                votes_low <= ones_now;
                low_seen  <= 1'b1;
              end else begin
                votes_high <= ones_now;
              end

              if (bit_index != 3'd0) begin
                trim      <= sar_base_next | (5'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                state     <= SAR_WAIT;
                timer     <= TIMER_BITS'(WAIT);
              end else if (sar_base_next == 5'd0 && !low_seen) begin
                // Code 0 is never a trial, so we measure it before judging the range.
                trim  <= 5'd0;
                state <= ZERO_WAIT;
                timer <= TIMER_BITS'(WAIT);
              end else if (sar_base_next == 5'd31) begin
                if (ones_now == '0) begin
                  failed <= 1'b1;
                  done   <= 1'b1;
                  state  <= IDLE;
                end else begin
                  side   <= 1'b0;
                  frozen <= 5'd31;
                  done   <= 1'b1;
                  state  <= FROZEN;
                end
              end else if (upper_nearer(sar_keep ? ones_now : votes_low,
                                        sar_keep ? votes_high : ones_now)) begin
                side <= 1'b1;
                if (trim != sar_base_next + 5'd1) begin
                  trim  <= sar_base_next + 5'd1;
                  state <= FINAL_WAIT;
                  timer <= TIMER_BITS'(WAIT);
                end else begin
                  frozen <= trim;
                  done   <= 1'b1;
                  state  <= FROZEN;
                end
              end else begin
                side <= 1'b0;
                if (trim != sar_base_next) begin
                  trim  <= sar_base_next;
                  state <= FINAL_WAIT;
                  timer <= TIMER_BITS'(WAIT);
                end else begin
                  frozen <= trim;
                  done   <= 1'b1;
                  state  <= FROZEN;
                end
              end
            end
          end

          // code 0 after a search that kept no bit
          ZERO_VOTE: begin
            if (timer > 1) begin
              ones  <= ones_now;
              timer <= timer - 1'b1;
            end else if (ones_now == VOTE_BITS'(VOTE)) begin
              failed <= 1'b1;
              done   <= 1'b1;
              state  <= IDLE;
            end else if (upper_nearer(ones_now, votes_high)) begin
              side  <= 1'b1;
              trim  <= 5'd1;
              state <= FINAL_WAIT;
              timer <= TIMER_BITS'(WAIT);
            end else begin
              side   <= 1'b0;
              frozen <= 5'd0;
              done   <= 1'b1;
              state  <= FROZEN;
            end
          end

          // stored code
          // The vote passes when it splits evenly or points the way the stored side expects.
          // Otherwise we walk towards the null.
          VERIFY_VOTE: begin
            if (timer > 1) begin
              ones  <= ones_now;
              timer <= timer - 1'b1;
            end else if ((!vote_down && !vote_up)
                         || (side_known && (side ? vote_down : vote_up))) begin
              frozen <= trim;
              done   <= 1'b1;
              state  <= FROZEN;
            end else if (vote_down ? trim == 5'd0 : trim == 5'd31) begin
              state     <= SAR_WAIT;
              trim      <= 5'd16;
              base      <= '0;
              bit_index <= 3'd4;
              low_seen  <= 1'b0;
              timer     <= TIMER_BITS'(WAIT);
            end else begin
              walk_down  <= vote_down;
              votes_last <= ones_now;
              steps      <= STEP_BITS'(1);
              trim       <= vote_down ? trim - 5'd1 : trim + 5'd1;
              state      <= NEAR_WAIT;
              timer      <= TIMER_BITS'(WAIT);
            end
          end

          // walk near the stored code
          NEAR_VOTE: begin
            if (timer > 1) begin
              ones  <= ones_now;
              timer <= timer - 1'b1;
            end else if (walk_down ? !vote_down : !vote_up) begin

              // turned, null between this code and the last
              side <= keep_upper;
              if (near_code != trim) begin
                trim  <= near_code;
                state <= FINAL_WAIT;
                timer <= TIMER_BITS'(WAIT);
              end else begin
                frozen <= trim;
                done   <= 1'b1;
                state  <= FROZEN;
              end
            end else if (steps == STEP_BITS'(NEAR_STEPS)
                         || (walk_down ? trim == 5'd0 : trim == 5'd31)) begin
              state     <= SAR_WAIT;
              trim      <= 5'd16;
              base      <= '0;
              bit_index <= 3'd4;
              low_seen  <= 1'b0;
              timer     <= TIMER_BITS'(WAIT);
            end else begin
              votes_last <= ones_now;
              steps      <= steps + 1'b1;
              trim       <= walk_down ? trim - 5'd1 : trim + 5'd1;
              state      <= NEAR_WAIT;
              timer      <= TIMER_BITS'(WAIT);
            end
          end

          // background vote
          FROZEN: begin
            if (background) begin
              bg_ones <= '0;
              timer   <= TIMER_BITS'(BG_VOTE);
              state   <= BG_COUNT;
            end
          end

          BG_COUNT: begin
            if (!background) begin
              state <= FROZEN;
            end else if (timer > 1) begin
              bg_ones <= bg_ones_now;
              timer   <= timer - 1'b1;
            end else if (bg_ones_now >= BG_BITS'(BG_THRESHOLD) && trim != 5'd0) begin
              trim  <= trim - 5'd1;
              state <= BG_WAIT;
              timer <= TIMER_BITS'(WAIT);
            end else if (bg_ones_now <= BG_BITS'(BG_VOTE - BG_THRESHOLD) && trim != 5'd31) begin
              trim  <= trim + 5'd1;
              state <= BG_WAIT;
              timer <= TIMER_BITS'(WAIT);
            end else begin
              bg_ones <= '0;
              timer   <= TIMER_BITS'(BG_VOTE);
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
