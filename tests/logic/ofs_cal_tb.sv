// Offset search of lemclk_ofs_cal against an ideal sampler, over every place of the edge
`timescale 1ns / 1ps

module ofs_cal_tb;

  localparam int WAIT = 3;
  localparam int VOTE = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] load_code = 5'd0;
  logic       decision;
  wire  [4:0] ofs;
  wire        busy;

  lemclk_ofs_cal #(.WAIT(WAIT), .VOTE(VOTE)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .decision  (decision),
    .start     (start),
    .load      (load),
    .load_code (load_code),
    .ofs       (ofs),
    .busy      (busy)
  );

  // REF at 250 MHz
  always #2 clk = ~clk;

  // the edge lies above the nulls of the codes below below_edge, so those decide 1
  int below_edge;
  assign decision = int'(ofs) < below_edge;

  initial begin
    int cycles;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(negedge clk);
    $display("reset_code = %0d", ofs);
    for (below_edge = 0; below_edge <= 32; below_edge++) begin
      // busy is read between edges, so that it counts the cycles it was high
      start <= 1'b1;
      @(posedge clk);
      start <= 1'b0;
      cycles = 0;
      @(negedge clk);
      while (busy && cycles < 200) begin
        @(negedge clk);
        cycles++;
      end
      $display("search below_edge = %0d code = %0d cycles = %0d", below_edge, ofs, cycles);
    end
    load_code <= 5'd27;
    load      <= 1'b1;
    @(posedge clk);
    load      <= 1'b0;
    @(negedge clk);
    $display("loaded_code = %0d busy = %0d", ofs, busy);
    $display("ofs search test done");
    $finish;
  end

endmodule
