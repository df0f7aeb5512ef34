// 4-bit Gray counter on one edge of the divider output
module lemclk_gray_count #(
  parameter bit FALLING = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // The Gray code comes from its own flops, so the synchroniser sees one bit change per edge.
  generate
    if (FALLING) begin : g_fall
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          count <= '0;
          gray  <= '0;
        end else begin
          count <= count_next;
          gray  <= count_next ^ (count_next >> 1);
        end
      end
    end else begin : g_rise
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          count <= '0;
          gray  <= '0;
        end else begin
          count <= count_next;
          gray  <= count_next ^ (count_next >> 1);
        end
      end
    end
  endgenerate

endmodule
