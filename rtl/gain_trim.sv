// Pump trim code from the tap counts and the FREQ word, by serial products and repeated subtraction.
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
  // bits and local = 256 slope^2 + curve offset, the parabola's slope at the target. One multiplier takes
  // four bits a cycle of slope^2, curve offset and GAIN_K N slope in turn, so a code takes at most 34 cycles.
  localparam int WIDE = 48;

  typedef enum logic [2:0] {IDLE, LOAD, SQUARE, BEND, GAIN, DIVIDE} phase_t;

  phase_t                 phase;
  logic [WORD_BITS-1:0]   value_held;
  logic [COUNT_BITS-1:0]  lo_held;
  logic [COUNT_BITS-1:0]  mid_held;
  logic [COUNT_BITS-1:0]  hi_held;
  logic [COUNT_BITS-1:0]  slope;
  logic signed [WIDE-1:0] slope_wide;
  logic signed [WIDE-1:0] curve;
  logic signed [WIDE-1:0] offset;
  logic signed [WIDE-1:0] reach;
  logic signed [WIDE-1:0] offset_held;
  logic signed [WIDE-1:0] ratio;
  logic signed [WIDE-1:0] square;
  logic signed [WIDE-1:0] bend;
  logic signed [WIDE-1:0] local_raw;
  logic signed [WIDE-1:0] local_slope;
  logic signed [WIDE-1:0] numerator;
  logic signed [WIDE-1:0] product;
  logic signed [WIDE-1:0] addend;
  logic [23:0]            bits;
  logic                   negative;
  logic signed [WIDE-1:0] remainder;
  logic signed [WIDE-1:0] divisor;
  logic [3:0]             quotient;

  // PARABOLA THROUGH THE HELD COUNTS
  assign slope       = (hi_held > lo_held) ? hi_held - lo_held : COUNT_BITS'(1);
  assign slope_wide  = $signed({{(WIDE-COUNT_BITS){1'b0}}, slope});
  assign curve       = $signed({{(WIDE-COUNT_BITS){1'b0}}, hi_held}) + $signed({{(WIDE-COUNT_BITS){1'b0}}, lo_held})
                       - ($signed({{(WIDE-COUNT_BITS){1'b0}}, mid_held}) <<< 1);
  assign offset      = $signed({{(WIDE-WORD_BITS){1'b0}}, value_held})
                       - ($signed({{(WIDE-COUNT_BITS){1'b0}}, mid_held}) <<< 10);
  assign reach       = (slope_wide <<< 9) + (slope_wide <<< 8);
  assign offset_held = (offset > reach) ? reach : ((offset < -reach) ? -reach : offset);
  assign ratio       = $signed({{(WIDE-WORD_BITS+6){1'b0}}, value_held[WORD_BITS-1:6]});

  // SERIAL PRODUCTS, THEN THE ROUNDED LEVEL
  assign bend        = negative ? -product : product;
  assign local_raw   = (square <<< 8) + bend;
  assign numerator   = (product <<< 1) - 4 * (2 * TRIM_BASE - TRIM_STEP) * local_slope;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      busy        <= 1'b0;
      done        <= 1'b0;
      code        <= '0;
      value_held  <= '0;
      lo_held     <= '0;
      mid_held    <= '0;
      hi_held     <= '0;
      square      <= '0;
      local_slope <= '0;
      product     <= '0;
      addend      <= '0;
      bits        <= '0;
      negative    <= 1'b0;
      remainder   <= '0;
      divisor     <= '0;
      quotient    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase      <= LOAD;
        busy       <= 1'b1;
        value_held <= value;
        lo_held    <= count_lo;
        mid_held   <= count_mid;
        hi_held    <= count_hi;
      end else if (phase == LOAD) begin
        product  <= '0;
        addend   <= slope_wide;
        bits     <= 24'(slope);
        negative <= 1'b0;
        phase    <= SQUARE;
      end else if (phase == SQUARE || phase == BEND || phase == GAIN) begin
        if (bits != 0) begin
          product <= product + addend * $signed({1'b0, bits[3:0]});
          addend  <= addend <<< 4;
          bits    <= bits >> 4;
        end else begin
          case (phase)
            SQUARE: begin
              square   <= product;
              product  <= '0;
              addend   <= curve;
              bits     <= (offset_held < 0) ? 24'(-offset_held) : 24'(offset_held);
              negative <= offset_held < 0;
              phase    <= BEND;
            end
            BEND: begin
              local_slope <= (local_raw > (square <<< 7)) ? local_raw : (square <<< 7);
              product     <= '0;
              addend      <= GAIN_K * ratio;
              bits        <= 24'(slope);
              negative    <= 1'b0;
              phase       <= GAIN;
            end
            default: begin
              remainder <= (numerator < 0) ? '0 : numerator;
              divisor   <= 8 * TRIM_STEP * local_slope;
              quotient  <= '0;
              phase     <= DIVIDE;
            end
          endcase
        end
      end else if (phase == DIVIDE) begin
        if (remainder >= divisor && quotient != 4'(TRIM_MAX)) begin
          remainder <= remainder - divisor;
          quotient  <= quotient + 4'd1;
        end else begin
          phase <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
          code  <= quotient;
        end
      end
    end
  end

endmodule
