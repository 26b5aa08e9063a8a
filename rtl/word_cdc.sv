// Carries a word from ref_clk to div_clk, held stable ahead of a synchronised toggle.
module word_cdc #(
  parameter int WIDTH = 21
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             load,
  input  logic [WIDTH-1:0] word_in,
  input  logic             div_clk,
  input  logic             div_rst_n,
  output logic [WIDTH-1:0] word_out
);

  logic [WIDTH-1:0] held;
  logic             toggle;
  logic             toggle_sync;
  logic             toggle_seen;

  // REF_CLK SIDE
  // held changes only with the toggle, and the sequencer spaces loads by at least
  // 16 reference cycles, far longer than three div_clk periods.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else if (load) begin
      held   <= word_in;
      toggle <= ~toggle;
    end
  end

  // DIV_CLK SIDE
  sync2 toggle_synchroniser (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .in    (toggle),
    .out   (toggle_sync)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_seen <= 1'b0;
      word_out    <= '0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen)
        word_out <= held;
    end
  end

endmodule
