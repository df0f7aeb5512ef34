// Lock and loss of lock from the ring cycle count.
//
// LOCK is asserted at the end of a count window whose count is right, once calibration is done,
// and dropped on the first window with a wrong count or when the background calibration has moved
// TRIM DRIFT_CODES from where it froze. Sampler decisions never set or drop it, because a static
// offset makes them one-sided in a noiseless loop.
module lemclk_lock_det (
  input  logic clk,
  input  logic rst_n,
  input  logic armed,
  input  logic calibrated,
  input  logic win_done,
  input  logic count_ok,
  input  logic drift,
  output logic lock,
  output logic lost
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!armed) begin
        lock <= 1'b0;
      end else if (lock) begin
        if ((win_done && !count_ok) || drift) begin
          lock <= 1'b0;
          lost <= 1'b1;
        end
      end else if (win_done && count_ok && calibrated && !drift) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
