// Runs gain_trim on each line of a vector file and prints the code and the cycles it took.
`timescale 1ns / 1ps

module tb_gain_trim;
  import calibration_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n;
  logic                  start;
  logic [WORD_BITS-1:0]  value;
  logic [COUNT_BITS-1:0] count_lo;
  logic [COUNT_BITS-1:0] count_mid;
  logic [COUNT_BITS-1:0] count_hi;
  logic                  busy;
  logic                  done;
  logic [3:0]            code;
  string                 path;
  int                    vectors;
  int                    fields;
  int                    cycles;
  int                    word_in, lo_in, mid_in, hi_in;

  gain_trim dut (.clk, .rst_n, .start, .value, .count_lo, .count_mid, .count_hi, .busy, .done, .code);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "usage: +vectors=FILE");
    vectors = $fopen(path, "r");
    if (vectors == 0)
      $fatal(1, "cannot open %s", path);

    start = 1'b0;
    value = '0;
    count_lo = '0;
    count_mid = '0;
    count_hi = '0;
    rst_n = 1'b0;
    #5 rst_n = 1'b1;

    while (!$feof(vectors)) begin
      fields = $fscanf(vectors, "%d %d %d %d\n", word_in, lo_in, mid_in, hi_in);
      if (fields != 4)
        break;
      @(negedge clk);
      value     = word_in[WORD_BITS-1:0];
      count_lo  = lo_in[COUNT_BITS-1:0];
      count_mid = mid_in[COUNT_BITS-1:0];
      count_hi  = hi_in[COUNT_BITS-1:0];
      start     = 1'b1;
      @(negedge clk);
      start  = 1'b0;
      cycles = 0;
      while (!done && cycles < 200) begin
        @(negedge clk);
        cycles++;
      end
      $display("code %0d %0d", code, cycles);
    end
    $fclose(vectors);
    $finish;
  end

endmodule
