// Pump trim code from the tap counts and the FREQ word, by repeated subtraction.
module gain_trim
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,          // one cycle
  input  logic [WORD_BITS-1:0]  value,
  input  logic [COUNT_BITS-1:0] count_lo,
  input  logic [COUNT_BITS-1:0] count_mid,
  input  logic [COUNT_BITS-1:0] count_hi,
  output logic                  busy,
  output logic                  done,           // one cycle, code valid
  output logic [3:0]            code
);

  // code = (2 GAIN_K N slope - 4 (2 TRIM_BASE - TRIM_STEP) local) / (8 TRIM_STEP local), N in 10 fractional
  // bits and local = 256 slope^2 + curve offset, the parabola's slope at the target. The quotient stops at
  // TRIM_MAX, so it takes at most 16 cycles.
  localparam int WIDE = 48;

  logic [COUNT_BITS-1:0]  slope;
  logic signed [WIDE-1:0] slope_wide;
  logic signed [WIDE-1:0] curve;
  logic signed [WIDE-1:0] offset;
  logic signed [WIDE-1:0] reach;
  logic signed [WIDE-1:0] offset_held;
  logic signed [WIDE-1:0] local_raw;
  logic signed [WIDE-1:0] local_floor;
  logic signed [WIDE-1:0] local_slope;
  logic signed [WIDE-1:0] ratio;
  logic signed [WIDE-1:0] numerator;
  logic signed [WIDE-1:0] remainder;
  logic signed [WIDE-1:0] divisor;
  logic [3:0]             quotient;

  // PARABOLA THROUGH THE TAP COUNTS
  assign slope       = (count_hi > count_lo) ? count_hi - count_lo : COUNT_BITS'(1);
  assign slope_wide  = $signed({{(WIDE-COUNT_BITS){1'b0}}, slope});
  assign curve       = $signed({{(WIDE-COUNT_BITS){1'b0}}, count_hi}) + $signed({{(WIDE-COUNT_BITS){1'b0}}, count_lo})
                       - ($signed({{(WIDE-COUNT_BITS){1'b0}}, count_mid}) <<< 1);
  assign offset      = $signed({{(WIDE-WORD_BITS){1'b0}}, value}) - ($signed({{(WIDE-COUNT_BITS){1'b0}}, count_mid}) <<< 10);
  assign reach       = slope_wide * LOCAL_REACH;
  assign offset_held = (offset > reach) ? reach : ((offset < -reach) ? -reach : offset);
  assign local_raw   = ((slope_wide * slope_wide) <<< 8) + curve * offset_held;
  assign local_floor = (slope_wide * slope_wide) <<< 7;
  assign local_slope = (local_raw > local_floor) ? local_raw : local_floor;

  // ROUNDED LEVEL, AS A DIVISION
  assign ratio     = $signed({{(WIDE-WORD_BITS+6){1'b0}}, value[WORD_BITS-1:6]});
  assign numerator = 2 * GAIN_K * ratio * slope_wide - 4 * (2 * TRIM_BASE - TRIM_STEP) * local_slope;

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
        remainder <= (numerator < 0) ? '0 : numerator;
        divisor   <= 8 * TRIM_STEP * local_slope;
        quotient  <= '0;
      end else if (busy) begin
        if (remainder >= divisor && quotient != 4'(TRIM_MAX)) begin
          remainder <= remainder - divisor;
          quotient  <= quotient + 4'd1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          code <= quotient;
        end
      end
    end
  end

endmodule
