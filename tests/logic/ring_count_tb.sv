// Ring cycle count of lemclk_ring_count against the ring edges, with DIV_OUT lagging JS
`timescale 1fs / 1fs

module ring_count_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic [7:0]         js = 8'h00;
  logic               div_out = 1'b0;
  logic [3:0]         half;
  logic               win_start = 1'b0;
  wire                win_done;
  wire signed [13:0]  win_count;
  wire                win_steady;

  lemclk_ring_count dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .div_out   (div_out),
    .js        (js),
    .half      (half),
    .win_start (win_start),
    .win_done  (win_done),
    .win_count  (win_count),
    .win_steady (win_steady)
  );

  real ratio;
  int  seed, lag, windows;
  logic running = 1'b0;
  longint ring_edges = 0;

  initial begin
    if (!$value$plusargs("ratio=%f", ratio)) ratio = 1.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("half=%d", half)) half = 4'd8;
    if (!$value$plusargs("lag=%d", lag)) lag = 40000;
    if (!$value$plusargs("windows=%d", windows)) windows = 200;
  end

  // REF at 250 MHz
  always #2000000 clk = ~clk;

  // ring at ratio times N REF, each period moved by up to 1 ps so that REF meets every phase
  initial begin
    real period;
    #1000;
    forever begin
      period = 4.0e6 / (2.0 * half * ratio);
      #(period + ($urandom(seed) % 2000) - 1000);
      seed = seed + 1;
      if (running) begin
        js <= {js[6:0], ~js[half - 1]} & (8'hff >> (8 - half));
        ring_edges++;
      end
    end
  end

  // the divider's output stage and the counter flops lag the state bits
  always @(js[0]) div_out <= #(lag) js[0];

  longint first, error, worst = 0, unsteady = 0;

  initial begin
    #10000 rst_n = 1'b0;
    #10000000 rst_n = 1'b1;
    running = 1'b1;
    repeat (10) @(posedge clk);
    repeat (windows) begin
      @(negedge clk);
      win_start = 1'b1;
      @(posedge clk);
      #1 first = ring_edges;
      @(negedge clk);
      win_start = 1'b0;
      @(posedge win_done);
      #1 error = win_count - (ring_edges - first);
      if (error < 0) error = -error;
      if (error > worst) worst = error;
      if (!win_steady) unsteady++;
    end
    $display("last_count = %0d", win_count);
    $display("worst_error = %0d", worst);
    $display("unsteady_windows = %0d", unsteady);
    $finish;
  end

endmodule
