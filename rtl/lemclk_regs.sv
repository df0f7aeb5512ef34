// Register block: mode, overrides, ICP table, stored codes per mode and status.
//
// Writes take effect at the clock edge that samples reg_we, and reads are a combinational decode
// of reg_addr. A MODE write, and a CTRL write with bit 7 set, are passed on to the sequencer in
// the same cycle. The codes that a calibration leaves are stored per mode and read back by the
// relock.
module lemclk_regs (
  input  logic        clk,
  input  logic        rst_n,

  // register port
  input  logic [5:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // controls
  output logic [1:0]  mode,
  output logic        mode_write,
  output logic        restart,
  output logic        cal_en,
  output logic        band_ovr,
  output logic        trim_ovr,
  output logic        ofs_ovr,
  output logic        icp_ovr,
  output logic [3:0]  band_ovr_code,
  output logic [4:0]  trim_ovr_code,
  output logic [4:0]  ofs_ovr_code,
  output logic [1:0]  icp_ovr_code,
  output logic [95:0] icp_table,

  // status and codes in use
  input  logic        lock,
  input  logic        lost,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        ring_restarted,
  input  logic [7:0]  state_code,
  input  logic [3:0]  band,
  input  logic [4:0]  trim,
  input  logic [4:0]  ofs,
  input  logic [1:0]  icp,

  // stored codes
  input  logic        store,
  input  logic [1:0]  store_mode,
  input  logic [3:0]  store_band,
  input  logic [4:0]  store_trim,
  input  logic [4:0]  store_ofs,
  input  logic        store_side,
  output logic        stored_valid,
  output logic        stored_side,
  output logic [3:0]  stored_band,
  output logic [4:0]  stored_trim,
  output logic [4:0]  stored_ofs
);

  `include "lemclk_icp_table.svh"

  localparam logic [5:0] ADDR_MODE     = 6'h00;
  localparam logic [5:0] ADDR_CTRL     = 6'h01;
  localparam logic [5:0] ADDR_BAND_OVR = 6'h02;
  localparam logic [5:0] ADDR_TRIM_OVR = 6'h03;
  localparam logic [5:0] ADDR_OFS_OVR  = 6'h04;
  localparam logic [5:0] ADDR_ICP_OVR  = 6'h05;
  localparam logic [5:0] ADDR_STATUS   = 6'h06;
  localparam logic [5:0] ADDR_STATE    = 6'h07;
  localparam logic [5:0] ADDR_BAND     = 6'h08;
  localparam logic [5:0] ADDR_TRIM     = 6'h09;
  localparam logic [5:0] ADDR_OFS      = 6'h0a;
  localparam logic [5:0] ADDR_ICP      = 6'h0b;

  logic        loss_of_lock, restarted_seen;
  logic [11:0] band_store;
  logic [14:0] trim_store, ofs_store;
  logic [2:0]  valid_store, side_store;

  // mode 11 is taken as 10
  logic [1:0] mode_written;
  assign mode_written = (reg_wdata[1:0] == 2'b11) ? 2'b10 : reg_wdata[1:0];

  assign mode_write = reg_we && reg_addr == ADDR_MODE;
  assign restart    = reg_we && reg_addr == ADDR_CTRL && reg_wdata[7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= 2'b10;
      cal_en         <= 1'b1;
      band_ovr       <= 1'b0;
      trim_ovr       <= 1'b0;
      ofs_ovr        <= 1'b0;
      icp_ovr        <= 1'b0;
      band_ovr_code  <= 4'd8;
      trim_ovr_code  <= 5'd16;
      ofs_ovr_code   <= 5'd16;
      icp_ovr_code   <= 2'd1;
      for (int index = 0; index < 48; index++)
        icp_table[2*index +: 2] <= ICP_TABLE_RESET[94 - 2*index +: 2];
      loss_of_lock   <= 1'b0;
      restarted_seen <= 1'b0;
      band_store     <= {3{4'd8}};
      trim_store     <= {3{5'd16}};
      ofs_store      <= {3{5'd16}};
      valid_store    <= '0;
      side_store     <= '0;
    end else begin

      // register writes
      if (reg_we) begin
        case (reg_addr)
          ADDR_MODE: mode <= mode_written;
          ADDR_CTRL: begin
            cal_en   <= reg_wdata[0];
            band_ovr <= reg_wdata[1];
            trim_ovr <= reg_wdata[2];
            ofs_ovr  <= reg_wdata[3];
            icp_ovr  <= reg_wdata[4];
          end
          ADDR_BAND_OVR: band_ovr_code <= reg_wdata[3:0];
          ADDR_TRIM_OVR: trim_ovr_code <= reg_wdata[4:0];
          ADDR_OFS_OVR:  ofs_ovr_code  <= reg_wdata[4:0];
          ADDR_ICP_OVR:  icp_ovr_code  <= reg_wdata[1:0];
          default: begin
            if (reg_addr[5:4] == 2'b10 && reg_addr[3:0] < 4'd12)
              icp_table[{reg_addr[3:0], 3'b000} +: 8] <= reg_wdata;
          end
        endcase
      end

      // sticky status, a set wins over a clear
      if (lost) loss_of_lock <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) loss_of_lock <= 1'b0;
      if (ring_restarted) restarted_seen <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[4]) restarted_seen <= 1'b0;

      // codes per mode
      if (store) begin
        case (store_mode)
          2'd0: begin
            band_store[3:0] <= store_band;
            trim_store[4:0] <= store_trim;
            ofs_store[4:0]  <= store_ofs;
            valid_store[0]  <= 1'b1;
            side_store[0]   <= store_side;
          end
          2'd1: begin
            band_store[7:4] <= store_band;
            trim_store[9:5] <= store_trim;
            ofs_store[9:5]  <= store_ofs;
            valid_store[1]  <= 1'b1;
            side_store[1]   <= store_side;
          end
          default: begin
            band_store[11:8]  <= store_band;
            trim_store[14:10] <= store_trim;
            ofs_store[14:10]  <= store_ofs;
            valid_store[2]    <= 1'b1;
            side_store[2]     <= store_side;
          end
        endcase
      end
    end
  end

  // codes of the current mode
  always_comb begin
    case (mode)
      2'd0: begin
        stored_band  = band_store[3:0];
        stored_trim  = trim_store[4:0];
        stored_ofs   = ofs_store[4:0];
        stored_valid = valid_store[0];
        stored_side  = side_store[0];
      end
      2'd1: begin
        stored_band  = band_store[7:4];
        stored_trim  = trim_store[9:5];
        stored_ofs   = ofs_store[9:5];
        stored_valid = valid_store[1];
        stored_side  = side_store[1];
      end
      default: begin
        stored_band  = band_store[11:8];
        stored_trim  = trim_store[14:10];
        stored_ofs   = ofs_store[14:10];
        stored_valid = valid_store[2];
        stored_side  = side_store[2];
      end
    endcase
  end

  // read decode
  always_comb begin
    reg_rdata = 8'h00;
    case (reg_addr)
      ADDR_MODE:     reg_rdata = {6'd0, mode};
      ADDR_CTRL:     reg_rdata = {3'd0, icp_ovr, ofs_ovr, trim_ovr, band_ovr, cal_en};
      ADDR_BAND_OVR: reg_rdata = {4'd0, band_ovr_code};
      ADDR_TRIM_OVR: reg_rdata = {3'd0, trim_ovr_code};
      ADDR_OFS_OVR:  reg_rdata = {3'd0, ofs_ovr_code};
      ADDR_ICP_OVR:  reg_rdata = {6'd0, icp_ovr_code};
      ADDR_STATUS:   reg_rdata = {3'd0, restarted_seen, cal_failed, cal_done, loss_of_lock, lock};
      ADDR_STATE:    reg_rdata = state_code;
      ADDR_BAND:     reg_rdata = {4'd0, band};
      ADDR_TRIM:     reg_rdata = {3'd0, trim};
      ADDR_OFS:      reg_rdata = {3'd0, ofs};
      ADDR_ICP:      reg_rdata = {6'd0, icp};
      6'h10:         reg_rdata = {4'd0, band_store[3:0]};
      6'h11:         reg_rdata = {4'd0, band_store[7:4]};
      6'h12:         reg_rdata = {4'd0, band_store[11:8]};
      6'h14:         reg_rdata = {valid_store[0], side_store[0], 1'b0, trim_store[4:0]};
      6'h15:         reg_rdata = {valid_store[1], side_store[1], 1'b0, trim_store[9:5]};
      6'h16:         reg_rdata = {valid_store[2], side_store[2], 1'b0, trim_store[14:10]};
      6'h18:         reg_rdata = {3'd0, ofs_store[4:0]};
      6'h19:         reg_rdata = {3'd0, ofs_store[9:5]};
      6'h1a:         reg_rdata = {3'd0, ofs_store[14:10]};
      default: begin
        if (reg_addr[5:4] == 2'b10 && reg_addr[3:0] < 4'd12)
          reg_rdata = icp_table[{reg_addr[3:0], 3'b000} +: 8];
      end
    endcase
  end

endmodule
