// Constants and arithmetic of the start-up calibration, shared by band search, gain trim and the sequencer.
package calibration_pkg;

  // COUNT WINDOWS
  localparam int COUNT_BITS    = 12;
  localparam int COUNT_CYCLES  = 1024;      // reference cycles in one count window
  localparam int SETTLE_CYCLES = 64;        // band or tap change to window start

  // FREQ WORD
  localparam int WORD_BITS = 21;            // N as 5.16 fixed point
  localparam logic [31:0] WORD_MIN = 32'h0008_0000;
  localparam logic [31:0] WORD_MAX = 32'h0010_0000;

  // TRIM CONSTANTS
  localparam int GAIN_K      = 430;
  localparam int TRIM_BASE   = 10;        // pump bias fins at code 0
  localparam int TRIM_STEP   = 3;         // fins a code
  localparam int LOCAL_REACH = 768;       // target held within 0.15 V of vc_mid
  localparam int RC_TARGET   = 6717;      // replica's 69.97 cycles at tt, aimed at 0.96 of nominal R C
  localparam int TRIM_MAX    = 15;

  // FORCE CODES
  localparam logic [1:0] FORCE_OFF = 2'b00;
  localparam logic [1:0] FORCE_LO  = 2'b01;
  localparam logic [1:0] FORCE_MID = 2'b10;
  localparam logic [1:0] FORCE_HI  = 2'b11;

  // True when the target lies outside f(0.15 V) to f(0.45 V), extrapolated from the tap counts.
  function automatic logic out_of_reach(input logic [WORD_BITS-1:0] value,
                                        input logic [COUNT_BITS-1:0] count_lo,
                                        input logic [COUNT_BITS-1:0] count_hi);
    logic signed [15:0] slope;
    logic signed [15:0] low;
    logic signed [15:0] high;
    logic signed [31:0] target;
    logic signed [31:0] low_edge;
    logic signed [31:0] high_edge;
    slope     = $signed({4'b0, count_hi}) - $signed({4'b0, count_lo});
    low       = $signed({2'b0, count_lo, 2'b00}) - slope;
    high      = $signed({2'b0, count_hi, 2'b00}) + slope;
    target    = $signed({9'b0, value, 2'b00});
    low_edge  = 32'(low) <<< 10;
    high_edge = 32'(high) <<< 10;
    return (slope <= 0) || (target < low_edge) || (target > high_edge);
  endfunction

endpackage
