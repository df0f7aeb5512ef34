// Ring cycles over a count window, measured in the REF domain.
//
// DIV_OUT runs at the reference rate, so we never sample it: two 4-bit Gray counters advance on
// its rising and falling edges, and they and the Johnson state JS come into REF through two-flop
// synchronisers. A counter read just after its own edge may lag JS by one DIV_OUT period, so the
// sampled Johnson position picks the counter whose edge is furthest away. Each REF cycle adds N
// times the change in DIV_OUT periods plus the change in position, and the window sum is good to
// +-1 ring cycle.
module lemclk_ring_count #(
  parameter int WINDOW = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               div_out,
  input  logic [7:0]         js,
  input  logic [3:0]         half,
  input  logic               win_start,
  output logic               win_done,
  output logic signed [13:0] win_count,
  output logic               win_steady
);

  localparam int TIMER_BITS = $clog2(WINDOW + 1);

  logic [3:0] gray_rise, gray_fall;
  logic [3:0] rise_sync, fall_sync;
  logic [7:0] js_sync;

  // ring domain
  lemclk_gray_count #(.FALLING(1'b0)) u_count_rise (
    .clk   (div_out),
    .rst_n (rst_n),
    .gray  (gray_rise)
  );

  lemclk_gray_count #(.FALLING(1'b1)) u_count_fall (
    .clk   (div_out),
    .rst_n (rst_n),
    .gray  (gray_fall)
  );

  lemclk_sync2 #(.WIDTH(16)) u_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({gray_rise, gray_fall, js}),
    .q     ({rise_sync, fall_sync, js_sync})
  );

  function automatic logic [3:0] gray_to_bin(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  // Johnson position
  // JS0 (and DIV_OUT) rises first after reset, so the state with k low bits set is position k, and
  // position 0 is all zeros. q counts ring cycles from the DIV_OUT rise.
  logic [4:0] n;
  logic [7:0] active;
  logic [3:0] ones;
  logic [3:0] p, q;

  always_comb begin
    n = {half, 1'b0};
    active = js_sync & (8'hff >> (4'd8 - half));
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + {3'b000, active[i]};
    if (active[0]) p = ones;
    else if (ones == 4'd0) p = 4'd0;
    else p = 4'(n - {1'b0, ones});
    q = (p == 4'd0) ? 4'(n - 5'd1) : p - 4'd1;
  end

  // counter choice
  // Each counter is trusted at least one ring cycle away from its own edge on either side.
  logic [3:0] rise_bin, fall_bin;
  logic       rise_ok, fall_ok, div_high;
  logic [3:0] offset, period;

  always_comb begin
    rise_bin = gray_to_bin(rise_sync);
    fall_bin = gray_to_bin(fall_sync);
    rise_ok  = !({1'b0, q} == n - 5'd1 || q == 4'd0 || q == 4'd1);
    fall_ok  = !(q == half - 4'd1 || q == half || q == half + 4'd1);
    div_high = q < half;
    period   = rise_ok ? rise_bin : fall_bin + offset + {3'b000, div_high};
  end

  // ring cycles since the last REF edge
  // A period step above 13 is read as a small step back, so that a misread in one cycle is
  // undone in the next and the window sum only carries the end samples' error.
  logic [3:0]         period_last, q_last;
  logic [3:0]         period_step;
  logic signed [5:0]  period_step_signed;
  logic signed [10:0] increment;

  always_comb begin
    period_step = period - period_last;
    period_step_signed = (period_step > 4'd13) ? $signed({2'b11, period_step})
                                               : $signed({2'b00, period_step});
    increment = period_step_signed * $signed({1'b0, n})
              + $signed({7'd0, q}) - $signed({7'd0, q_last});
  end

  // count window
  // A window is steady when every REF cycle saw N ring cycles, give or take the one that a
  // sample on a Johnson edge can add or lose. A loop still pulling in can have the right sum
  // without that.
  logic [TIMER_BITS-1:0] remaining;
  logic signed [13:0]    sum;
  logic                  steady;
  logic                  increment_near_n;

  always_comb begin
    increment_near_n = increment >= $signed({6'd0, n}) - 11'sd1
                    && increment <= $signed({6'd0, n}) + 11'sd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_last <= '0;
      q_last      <= '0;
      offset      <= '0;
      remaining   <= '0;
      sum         <= '0;
      win_done    <= 1'b0;
      win_count   <= '0;
      win_steady  <= 1'b0;
      steady      <= 1'b0;
    end else begin
      period_last <= period;
      q_last      <= q;
      if (rise_ok && fall_ok) offset <= rise_bin - fall_bin - {3'b000, div_high};

      win_done <= 1'b0;
      if (win_start) begin
        sum       <= '0;
        steady    <= 1'b1;
        remaining <= TIMER_BITS'(WINDOW);
      end else if (remaining != '0) begin
        sum       <= sum + 14'(increment);
        steady    <= steady && increment_near_n;
        remaining <= remaining - 1'b1;
        if (remaining == 1) begin
          win_done   <= 1'b1;
          win_count  <= sum + 14'(increment);
          win_steady <= steady && increment_near_n;
        end
      end
    end
  end

endmodule
