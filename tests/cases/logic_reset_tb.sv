// Counts outputs of the control logic that are unknown after reset.
`timescale 1ns / 1ps

module logic_reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic [2:0]  band;
  logic [3:0]  trim;
  logic [2:0]  ctrim;
  logic [1:0]  force_tap;
  logic        en_bias, en_ldo, en_clk, rc_start;
  logic        rc_done;
  logic [4:0]  p;
  logic        modout;

  int unknowns;

  pumice_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .band      (band),
    .trim      (trim),
    .ctrim     (ctrim),
    .force_tap (force_tap),
    .en_bias   (en_bias),
    .en_ldo    (en_ldo),
    .en_clk    (en_clk),
    .rc_start  (rc_start),
    .rc_done   (rc_done),
    .p         (p),
    .div_clk   (div_clk),
    .modout    (modout)
  );

  always #2 ref_clk = ~ref_clk;

  task automatic count(input string name, input logic [31:0] value, input int width);
    for (int k = 0; k < width; k++) begin
      if ($isunknown(value[k])) begin
        unknowns++;
        $display("unknown after reset: %s[%0d]", name, k);
      end
    end
  endtask

  // The divider clock is held still, as it is before the regulator is up, so
  // every div_clk flop must take its value from the reset alone.
  initial begin
    unknowns = 0;
    psel     = 1'b0;
    penable  = 1'b0;
    pwrite   = 1'b0;
    paddr    = '0;
    pwdata   = '0;
    rc_done  = 1'b0;
    modout   = 1'b0;
    rst_n    = 1'b0;
    #40;
    rst_n = 1'b1;
    #40;

    count("prdata", prdata, 32);
    count("pready", 32'(pready), 1);
    count("band", 32'(band), 3);
    count("trim", 32'(trim), 4);
    count("ctrim", 32'(ctrim), 3);
    count("force", 32'(force_tap), 2);
    count("en_bias", 32'(en_bias), 1);
    count("en_ldo", 32'(en_ldo), 1);
    count("en_clk", 32'(en_clk), 1);
    count("rc_start", 32'(rc_start), 1);
    count("p", 32'(p), 5);

    // every register reads back known
    for (int address = 0; address < 64; address += 4) begin
      @(negedge ref_clk);
      psel  = 1'b1;
      paddr = 6'(address);
      @(negedge ref_clk);
      penable = 1'b1;
      #1 count($sformatf("prdata@%0h", address), prdata, 32);
      @(negedge ref_clk);
      psel    = 1'b0;
      penable = 1'b0;
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
