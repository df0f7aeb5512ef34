// Sampler offset search with injection off.
//
// With injection off the sampler sees the same ring edge through stage 1 and its replica, so a
// decision of 1 means its null sits too low and OFS must go up. We run a 5-bit successive
// approximation from code 16, with a short wait and a majority of VOTE decisions per bit, and end
// on the highest code whose null is still below the edge. OFS does not move the loop, so the
// search runs while the injection-off loop settles.
module lemclk_ofs_cal #(
  parameter int WAIT = 3,
  parameter int VOTE = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] load_code,
  output logic [4:0] ofs,
  output logic       busy
);

  localparam int TIMER_BITS = $clog2(WAIT + VOTE + 1);
  localparam int VOTE_BITS = $clog2(VOTE + 1);

  logic [4:0]            base;
  logic [2:0]            bit_index;
  logic                  voting;
  logic [TIMER_BITS-1:0] timer;
  logic [VOTE_BITS-1:0]  ones;
  logic [VOTE_BITS-1:0]  ones_now;
  logic                  keep;
  logic [4:0]            base_next;

  always_comb begin
    ones_now  = ones + VOTE_BITS'(decision);
    keep      = ones_now > VOTE_BITS'(VOTE / 2);
    base_next = keep ? ofs : base;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ofs       <= 5'd16;
      base      <= '0;
      bit_index <= '0;
      voting    <= 1'b0;
      timer     <= '0;
      ones      <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      ofs       <= 5'd16;
      base      <= '0;
      bit_index <= 3'd4;
      voting    <= 1'b0;
      timer     <= TIMER_BITS'(WAIT);
      ones      <= '0;
      busy      <= 1'b1;
    end else if (load) begin
      ofs  <= load_code;
      busy <= 1'b0;
    end else if (busy) begin
      if (!voting) begin
        if (timer <= 1) begin
          voting <= 1'b1;
          timer  <= TIMER_BITS'(VOTE);
          ones   <= '0;
        end else begin
          timer <= timer - 1'b1;
        end
      end else if (timer > 1) begin
        ones  <= ones_now;
        timer <= timer - 1'b1;
      end else begin

        // one bit decided
        base <= base_next;
        if (bit_index == 3'd0) begin
          ofs  <= base_next;
          busy <= 1'b0;
        end else begin
          ofs       <= base_next | (5'd1 << (bit_index - 3'd1));
          bit_index <= bit_index - 3'd1;
          voting    <= 1'b0;
          timer     <= TIMER_BITS'(WAIT);
        end
      end
    end
  end

endmodule
