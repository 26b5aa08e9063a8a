// Behavioural divider with the MASH in one image, since ngspice's Icarus hook holds one simulation a process.
`timescale 1ps / 1ps

module settling_cosim (
  input  logic [0:0] in,    // divider clock
  output logic [6:0] out    // {div_clk, modout, p[4:0]}
);

  logic        clk;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic [4:0]  p;
  logic [4:0]  word;
  logic        integer_mode;
  logic [4:0]  count = 5'd0;
  logic [4:0]  modulus = 5'd16;
  logic [4:0]  loaded = 5'd16;
  logic        modout = 1'b0;
  logic        div_clk = 1'b0;
  logic [2:0]  reset_count = 3'd0;
  logic        rst_n;

  initial begin
    if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("frac=%d", frac)) begin
      $display("settling_cosim: +n_int= and +frac= are required");
      $finish;
    end
    integer_mode = $test$plusargs("integer");
    // The divider starts on the integer word, so its edges fall in step with the ring from the first
    // division and a lead-in can time them
    modulus = n_int;
    loaded = n_int;
  end

  assign clk = in[0];
  assign rst_n = (reset_count == 3'd0) || (reset_count >= 3'd5);
  assign word = integer_mode ? n_int : p;
  assign out = {div_clk, modout, word};

  // RESET PULSE OVER THE FIRST CLOCKS
  // The modulator's reset is asynchronous, so it needs a falling edge after time zero
  always_ff @(posedge clk)
    if (reset_count != 3'd7) reset_count <= reset_count + 3'd1;

  mash111 modulator (
    .clk   (div_clk),
    .rst_n (rst_n),
    .n_int (n_int),
    .frac  (frac),
    .p     (p)
  );

  // DIVIDER
  // The word taken at a modout edge sets the division after the current one, as in the transistor divider
  always_ff @(posedge clk) begin
    if (count >= modulus - 5'd1) begin
      count <= 5'd0;
      modout <= 1'b1;
      modulus <= loaded;
      loaded <= word;
    end else begin
      count <= count + 5'd1;
      modout <= 1'b0;
    end
    div_clk <= modout;
  end

endmodule
