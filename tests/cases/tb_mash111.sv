// Clocks mash111 after reset and prints p once a cycle, with the word changed between two clocks if asked.
`timescale 1ns / 1ps

module tb_mash111;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic [4:0]  p;
  int          cycles;
  int          frac_arg, n_int_arg;
  int          change_at, frac_next, n_int_next;

  mash111 dut (.clk, .rst_n, .n_int, .frac, .p);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("frac=%d", frac_arg) || !$value$plusargs("n_int=%d", n_int_arg)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "usage: +frac=N +n_int=N +cycles=N [+change=K +frac_next=N +n_int_next=N]");
    if (!$value$plusargs("change=%d", change_at))
      change_at = -1;
    else if (!$value$plusargs("frac_next=%d", frac_next) || !$value$plusargs("n_int_next=%d", n_int_next))
      $fatal(1, "+change=K needs +frac_next=N and +n_int_next=N");
    frac  = frac_arg[15:0];
    n_int = n_int_arg[4:0];

    // Assert and release reset away from the clock edges.
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #0.5 $display("reset %0d", p);
    #4 rst_n = 1'b1;

    // The new word is applied 1 ns after the clock that printed cycle change - 1, so the clock of
    // cycle change is the first to see it.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1 $display("p %0d", p);
      if (cycle + 1 == change_at) begin
        frac  = frac_next[15:0];
        n_int = n_int_next[4:0];
      end
    end
    $finish;
  end

endmodule
