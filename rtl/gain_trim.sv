// Pump trim code from the tap counts and the FREQ word, by repeated subtraction.
module gain_trim
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,          // one cycle
  input  logic [WORD_BITS-1:0]  value,
  input  logic [COUNT_BITS-1:0] count_lo,
  input  logic [COUNT_BITS-1:0] count_hi,
  output logic                  busy,
  output logic                  done,           // one cycle, code valid
  output logic [3:0]            code
);

  // code = (GAIN_K N 1024 + 512 slope) / (1024 slope) - 10, with N in 10 fractional bits.
  // The quotient stops at 25, where the code reaches TRIM_MAX, so it takes at most 26 cycles.
  localparam int QUOTIENT_MAX = TRIM_MAX + 10;

  logic [COUNT_BITS-1:0] slope;
  logic [24:0]           numerator;
  logic [24:0]           remainder;
  logic [24:0]           divisor;
  logic [4:0]            quotient;

  assign slope     = (count_hi > count_lo) ? count_hi - count_lo : COUNT_BITS'(1);
  assign numerator = 25'(GAIN_K) * 25'(value >> 6) + (25'(slope) << 9);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      code      <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        remainder <= numerator;
        divisor   <= 25'(slope) << 10;
        quotient  <= '0;
      end else if (busy) begin
        if (remainder >= divisor && quotient != 5'(QUOTIENT_MAX)) begin
          remainder <= remainder - divisor;
          quotient  <= quotient + 5'd1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          code <= (quotient < 5'd10) ? 4'd0 : 4'(quotient - 5'd10);
        end
      end
    end
  end

endmodule
