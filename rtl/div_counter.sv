// Gray count of div_clk edges, synchronised and decoded on ref_clk.
module div_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count          // ref_clk domain, binary
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // DIV_CLK SIDE
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // REF_CLK SIDE
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
    assign count[bit_index] = ^(gray_sync >> bit_index);
  end

endmodule
