// Lock detector on the running difference of div_clk and ref_clk counts.
module lock_detect
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,         // loop closed
  input  logic                  clear,          // FREQ write, new word at the divider or test override
  input  logic [COUNT_BITS-1:0] div_count,      // free-running, synchronised
  output logic                  lock
);

  localparam int LOCK_CYCLES = 1024;

  logic [COUNT_BITS-1:0] ref_count;
  logic [COUNT_BITS-1:0] difference;
  logic [COUNT_BITS-1:0] reference;
  logic [COUNT_BITS-1:0] drift;
  logic [9:0]            held;
  logic                  steady;

  // The difference is never cleared. Each restart only takes a new reference
  // value, so a steady frequency error keeps drifting away from it.
  assign difference = div_count - ref_count;
  assign drift      = difference - reference;
  assign steady     = (drift == '0) || (drift == COUNT_BITS'(1)) || (drift == '1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count <= '0;
      reference <= '0;
      held      <= '0;
      lock      <= 1'b0;
    end else begin
      ref_count <= ref_count + 1'b1;
      if (!enable || clear || !steady) begin
        reference <= difference;
        held      <= '0;
        lock      <= 1'b0;
      end else if (held == 10'(LOCK_CYCLES - 1)) begin
        lock <= 1'b1;
      end else begin
        held <= held + 1'b1;
      end
    end
  end

endmodule
