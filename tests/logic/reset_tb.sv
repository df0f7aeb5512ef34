// Reset test of lemclk_ctrl: counts output bits that are X or Z after reset
`timescale 1ns / 1ps

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       div_out;
  logic [7:0] js;
  logic       samp_q;
  logic [5:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;

  wire [7:0] reg_rdata;
  wire [3:0] band;
  wire [4:0] trim;
  wire [4:0] ofs;
  wire [1:0] icp;
  wire [1:0] mode;
  wire       start, track_en, inj_en, rstb, lock;

  lemclk_ctrl dut (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .div_out   (div_out),
    .js        (js),
    .samp_q    (samp_q),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .trim      (trim),
    .ofs       (ofs),
    .icp       (icp),
    .mode      (mode),
    .start     (start),
    .track_en  (track_en),
    .inj_en    (inj_en),
    .rstb      (rstb),
    .lock      (lock)
  );

  // REF at 250 MHz
  always #2 clk_ref = ~clk_ref;

  // divider: unknown at power-up, cleared while RSTB is low, then counting a 4 GHz ring
  logic ring = 1'b0;
  logic divider_cleared = 1'b0;
  always #0.125 ring = ~ring;

  always @(posedge ring or negedge rstb) begin
    if (rstb === 1'b0) begin
      divider_cleared <= 1'b1;
      js              <= 8'h00;
    end else if (divider_cleared) begin
      js <= {js[6:0], ~js[7]};
    end
  end
  always_comb div_out = divider_cleared ? js[0] : 1'bx;

  int unknown_total = 0;

  task automatic count_pins(input string phase);
    logic [22:0] pins;
    pins = {band, trim, ofs, icp, mode, start, track_en, inj_en, rstb, lock};
    for (int i = 0; i < $bits(pins); i++) begin
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1) begin
        unknown_total++;
        $display("unknown %s pin bit %0d", phase, i);
      end
    end
  endtask

  // every register is read back, so the address must be driven for the sweep
  task automatic count_registers(input string phase);
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #0.01;
      for (int i = 0; i < 8; i++) begin
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) begin
          unknown_total++;
          $display("unknown %s register 0x%02h bit %0d", phase, reg_addr, i);
        end
      end
    end
    reg_addr = 6'bx;
  endtask

  initial begin
    // power-up: every input unknown
    rst_n     = 1'bx;
    js        = 8'bx;
    samp_q    = 1'bx;
    reg_addr  = 6'bx;
    reg_wdata = 8'bx;
    reg_we    = 1'bx;
    #3.0;

    // reset asserted between clock edges: only the asynchronous reset acts
    rst_n = 1'b0;
    #0.5;
    count_pins("async");
    count_registers("async");

    // reset held over clock edges, bus master out of reset
    reg_we = 1'b0;
    #20.0;
    count_pins("reset");
    count_registers("reset");

    // release away from the REF edge, sampler still undecided for a few cycles
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (6) @(posedge clk_ref);
    #1.0;
    count_pins("released");
    count_registers("released");
    samp_q = 1'b0;
    repeat (24) @(posedge clk_ref);
    #1.0;
    count_pins("running");
    count_registers("running");

    $display("unknown_outputs = %0d", unknown_total);
    $display("reset test done");
    $finish;
  end

endmodule
