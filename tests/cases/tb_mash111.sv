// Clocks mash111 after reset and prints p once a cycle.
`timescale 1ns / 1ps

module tb_mash111;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic [4:0]  p;
  int          cycles;
  int          frac_arg, n_int_arg;

  mash111 dut (.clk, .rst_n, .n_int, .frac, .p);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("frac=%d", frac_arg) || !$value$plusargs("n_int=%d", n_int_arg)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "usage: +frac=N +n_int=N +cycles=N");
    frac  = frac_arg[15:0];
    n_int = n_int_arg[4:0];

    // Assert and release reset away from the clock edges.
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #0.5 $display("reset %0d", p);
    #4 rst_n = 1'b1;

    repeat (cycles) begin
      @(posedge clk);
      #1 $display("p %0d", p);
    end
    $finish;
  end

endmodule
