// lemclk control logic, clocked by REF.
//
// The sequencer starts the ring, searches the band, closes tracking, trims the sampler offset,
// turns injection on and hands over to the TRIM calibration, and the lock detector then watches
// the ring cycle count. Ring cycles are counted from two Gray counters on DIV_OUT and the Johnson
// state, all synchronised into REF. The register block holds the mode, the overrides, the ICP
// table and the codes stored for each mode, and every analog code leaves through its own flop.
module lemclk_ctrl #(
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
  parameter int INJ_RETRIES     = 2,
  parameter int OFS_WAIT        = 3,
  parameter int OFS_VOTE        = 8,
  parameter int CAL_WAIT        = 48,
  parameter int CAL_VOTE        = 8,
  parameter int BG_VOTE         = 64,
  parameter int BG_THRESHOLD    = 48,
  parameter int TRIM_NEAR_STEPS = 3,
  parameter int DRIFT_CODES     = 2
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       div_out,
  input  logic [7:0] js,
  input  logic       samp_q,
  input  logic [5:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [4:0] ofs,
  output logic [1:0] icp,
  output logic [1:0] mode,
  output logic       start,
  output logic       track_en,
  output logic       inj_en,
  output logic       rstb,
  output logic       lock
);

  `include "lemclk_icp_table.svh"

  // registers
  logic [1:0]  mode_reg;
  logic        mode_write, restart;
  logic        cal_en, band_ovr, trim_ovr, ofs_ovr, icp_ovr;
  logic [3:0]  band_ovr_code;
  logic [4:0]  ofs_ovr_code;
  logic [4:0]  trim_ovr_code;
  logic [1:0]  icp_ovr_code;
  logic [95:0] icp_table;
  logic        stored_valid, stored_side;
  logic [3:0]  stored_band;
  logic [4:0]  stored_ofs;
  logic [4:0]  stored_trim;

  // sequencer and calibrations
  logic               win_start, win_done, win_end, win_steady, count_ok;
  logic signed [13:0] win_count;
  logic               ofs_start, ofs_load, ofs_busy;
  logic [4:0]         ofs_load_code, ofs_cal;
  logic               trim_load, trim_full, trim_verify, trim_side_known, trim_side;
  logic               trim_background, trim_done, trim_failed, trim_drift;
  logic               trim_side_found;
  logic [4:0]         trim_load_code, trim_cal;
  logic [3:0]         trim_state, seq_state;
  logic               lock_armed, calibrated, lost;
  logic               cal_done, cal_failed, ring_restarted, store;
  logic [3:0]         band_seq;
  logic               decision;
  logic [3:0]         half;

  // The divider follows the MODE output, one cycle after the register, so that the sequencer
  // has turned injection off before the Johnson length changes.
  assign half = (mode == 2'b00) ? 4'd5 : (mode == 2'b01) ? 4'd6 : 4'd8;

  lemclk_regs u_regs (
    .clk            (clk_ref),
    .rst_n          (rst_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .mode           (mode_reg),
    .mode_write     (mode_write),
    .restart        (restart),
    .cal_en         (cal_en),
    .band_ovr       (band_ovr),
    .trim_ovr       (trim_ovr),
    .ofs_ovr        (ofs_ovr),
    .icp_ovr        (icp_ovr),
    .band_ovr_code  (band_ovr_code),
    .trim_ovr_code  (trim_ovr_code),
    .ofs_ovr_code   (ofs_ovr_code),
    .icp_ovr_code   (icp_ovr_code),
    .icp_table      (icp_table),
    .lock           (lock),
    .lost           (lost),
    .cal_done       (cal_done),
    .cal_failed     (cal_failed),
    .ring_restarted (ring_restarted),
    .state_code     ({trim_state, seq_state}),
    .band           (band),
    .trim           (trim),
    .ofs            (ofs),
    .icp            (icp),
    .store          (store),
    .store_mode     (mode),
    .store_band     (band),
    .store_trim     (trim_cal),
    .store_ofs      (ofs),
    .store_side     (trim_side_found),
    .stored_valid   (stored_valid),
    .stored_side    (stored_side),
    .stored_band    (stored_band),
    .stored_trim    (stored_trim),
    .stored_ofs     (stored_ofs)
  );

  lemclk_ring_count #(.WINDOW(WINDOW)) u_count (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .div_out   (div_out),
    .js        (js),
    .half      (half),
    .win_start (win_start),
    .win_done  (win_done),
    .win_count  (win_count),
    .win_steady (win_steady)
  );

  // SAMP_Q settles right after a REF edge once injection is on, but not while the injection-off
  // loop is still pulling in, so it gets a full synchroniser.
  lemclk_sync2 #(.WIDTH(1)) u_sync_samp (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .d     (samp_q),
    .q     (decision)
  );

  lemclk_seq #(
    .WINDOW          (WINDOW),
    .START_CYCLES    (START_CYCLES),
    .RSTB_DELAY      (RSTB_DELAY),
    .BAND_SETTLE     (BAND_SETTLE),
    .RELOCK_SETTLE   (RELOCK_SETTLE),
    .SETTLE_OFF      (SETTLE_OFF),
    .SETTLE_ON       (SETTLE_ON),
    .SETTLE_RETRIES  (SETTLE_RETRIES),
    .BAND_NEAR_STEPS (BAND_NEAR_STEPS),
    .BAND_TOL_SHIFT  (BAND_TOL_SHIFT),
    .LOCK_TOL        (LOCK_TOL),
    .INJ_TOL         (INJ_TOL),
    .INJ_RETRIES     (INJ_RETRIES)
  ) u_seq (
    .clk             (clk_ref),
    .rst_n           (rst_n),
    .half            (half),
    .mode_write      (mode_write),
    .restart         (restart),
    .cal_en          (cal_en),
    .band_ovr        (band_ovr),
    .ofs_ovr         (ofs_ovr),
    .trim_ovr        (trim_ovr),
    .stored_valid    (stored_valid),
    .stored_side     (stored_side),
    .stored_band     (stored_band),
    .stored_trim     (stored_trim),
    .stored_ofs      (stored_ofs),
    .win_start       (win_start),
    .win_done        (win_done),
    .win_count       (win_count),
    .win_steady      (win_steady),
    .win_end         (win_end),
    .count_ok        (count_ok),
    .ofs_start       (ofs_start),
    .ofs_load        (ofs_load),
    .ofs_load_code   (ofs_load_code),
    .ofs_busy        (ofs_busy),
    .trim_now        (trim_cal),
    .trim_load       (trim_load),
    .trim_load_code  (trim_load_code),
    .trim_full       (trim_full),
    .trim_verify     (trim_verify),
    .trim_side_known (trim_side_known),
    .trim_side       (trim_side),
    .trim_background (trim_background),
    .trim_done       (trim_done),
    .trim_failed     (trim_failed),
    .trim_drift      (trim_drift),
    .lock_armed      (lock_armed),
    .calibrated      (calibrated),
    .start           (start),
    .rstb            (rstb),
    .track_en        (track_en),
    .inj_en          (inj_en),
    .band            (band_seq),
    .cal_done        (cal_done),
    .cal_failed      (cal_failed),
    .ring_restarted  (ring_restarted),
    .store           (store),
    .state_code      (seq_state)
  );

  lemclk_ofs_cal #(.WAIT(OFS_WAIT), .VOTE(OFS_VOTE)) u_ofs_cal (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .decision  (decision),
    .start     (ofs_start),
    .load      (ofs_load),
    .load_code (ofs_load_code),
    .ofs       (ofs_cal),
    .busy      (ofs_busy)
  );

  lemclk_trim_cal #(
    .WAIT         (CAL_WAIT),
    .VOTE         (CAL_VOTE),
    .BG_VOTE      (BG_VOTE),
    .BG_THRESHOLD (BG_THRESHOLD),
    .NEAR_STEPS   (TRIM_NEAR_STEPS),
    .DRIFT_CODES  (DRIFT_CODES)
  ) u_trim_cal (
    .clk          (clk_ref),
    .rst_n        (rst_n),
    .decision     (decision),
    .load         (trim_load),
    .load_code    (trim_load_code),
    .start_full   (trim_full),
    .start_verify (trim_verify),
    .side_known   (trim_side_known),
    .side_init    (trim_side),
    .background   (trim_background),
    .trim         (trim_cal),
    .done         (trim_done),
    .failed       (trim_failed),
    .side         (trim_side_found),
    .drift        (trim_drift),
    .state_code   (trim_state)
  );

  lemclk_lock_det u_lock (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .armed      (lock_armed),
    .calibrated (calibrated),
    .win_done   (win_end),
    .count_ok   (count_ok),
    .drift      (trim_drift && trim_background),
    .lock       (lock),
    .lost       (lost)
  );

  // codes in use, one flop each
  logic [3:0] band_next;

  assign band_next = band_ovr ? band_ovr_code : band_seq;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      band <= 4'd8;
      trim <= 5'd16;
      ofs  <= 5'd16;
      icp  <= ICP_TABLE_RESET[94 - 2*32 - 2*8 +: 2];
      mode <= 2'b10;
    end else begin
      band <= band_next;
      trim <= trim_ovr ? trim_ovr_code : trim_cal;
      ofs  <= ofs_ovr ? ofs_ovr_code : ofs_cal;
      icp  <= icp_ovr ? icp_ovr_code : icp_table[{mode, band_next, 1'b0} +: 2];
      mode <= mode_reg;
    end
  end

endmodule
