// Control logic of the PLL: registers, sequencer, band search, gain trim, lock detector and MASH.
module pumice_logic
  import calibration_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  // ANALOG TOP LEVEL
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [2:0]  ctrim,
  output logic [1:0]  force_tap,
  output logic        en_bias,
  output logic        en_ldo,
  output logic        en_clk,
  output logic        rc_start,
  input  logic        rc_done,
  output logic [4:0]  p,
  input  logic        div_clk,
  input  logic        modout          // the divider loads p on it; the MASH runs a div_clk ahead
);

  logic                  enable;
  logic                  recalibrate;
  logic [WORD_BITS-1:0]  word;
  logic                  word_written;
  logic [3:0]            state;
  logic                  cal_error;
  logic [7:0]            rc_cycles;
  logic                  lock;
  logic                  override_enable;
  logic [1:0]            override_force;
  logic [2:0]            override_band;
  logic [3:0]            override_trim;
  logic [2:0]            override_ctrim;

  logic                  rc_done_sync;
  logic                  div_rst_meta;
  logic                  div_rst_n;
  logic [COUNT_BITS-1:0] div_count;

  logic                  sequencer_clk;
  logic [1:0]            force_request;
  logic [1:0]            force_delayed;
  logic [1:0]            sequencer_force;
  logic [2:0]            sequencer_band;
  logic [3:0]            sequencer_trim;
  logic [2:0]            sequencer_ctrim;

  logic                  search_start;
  logic                  search_abort;
  logic                  search_busy;
  logic                  search_done;
  logic                  search_error;
  logic [2:0]            search_band;
  logic [1:0]            search_force;
  logic [COUNT_BITS-1:0] count_mid;
  logic [COUNT_BITS-1:0] count_lo;
  logic [COUNT_BITS-1:0] count_hi;
  logic                  window_done;
  logic [COUNT_BITS-1:0] window_count;
  logic [2:0]            window_band;
  logic [1:0]            window_tap;

  logic                  trim_start;
  logic [WORD_BITS-1:0]  target;
  logic                  trim_busy;
  logic                  trim_done;
  logic [3:0]            trim_code;

  logic                  lock_enable;
  logic                  lock_clear;
  logic                  mash_run;
  logic                  mash_load;
  logic                  mash_rst_n;
  logic [WORD_BITS-1:0]  mash_word;

  // REGISTERS
  regs registers (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .enable          (enable),
    .recalibrate     (recalibrate),
    .word            (word),
    .word_written    (word_written),
    .lock            (lock),
    .cal_error       (cal_error),
    .state           (state),
    .band            (band),
    .trim            (trim),
    .ctrim           (ctrim),
    .count_mid       (count_mid),
    .count_lo        (count_lo),
    .count_hi        (count_hi),
    .rc_cycles       (rc_cycles),
    .override_enable (override_enable),
    .override_force  (override_force),
    .override_band   (override_band),
    .override_trim   (override_trim),
    .override_ctrim  (override_ctrim)
  );

  // CROSSINGS
  sync2 rc_done_synchroniser (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .in    (rc_done),
    .out   (rc_done_sync)
  );

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_rst_meta <= 1'b0;
      div_rst_n    <= 1'b0;
    end else begin
      div_rst_meta <= 1'b1;
      div_rst_n    <= div_rst_meta;
    end
  end

  div_counter #(.WIDTH(COUNT_BITS)) divider_count (
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .count     (div_count)
  );

  // SEQUENCER
  sequencer control (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .recalibrate  (recalibrate),
    .word         (word),
    .word_written (word_written),
    .state        (state),
    .cal_error    (cal_error),
    .rc_cycles    (rc_cycles),
    .en_bias      (en_bias),
    .en_ldo       (en_ldo),
    .en_clk       (sequencer_clk),
    .rc_start     (rc_start),
    .rc_done      (rc_done_sync),
    .force_tap    (sequencer_force),
    .band         (sequencer_band),
    .trim         (sequencer_trim),
    .ctrim        (sequencer_ctrim),
    .search_start (search_start),
    .search_abort (search_abort),
    .search_busy  (search_busy),
    .search_done  (search_done),
    .search_error (search_error),
    .search_band  (search_band),
    .search_force (search_force),
    .count_lo     (count_lo),
    .count_hi     (count_hi),
    .trim_start   (trim_start),
    .target       (target),
    .trim_done    (trim_done),
    .trim_code    (trim_code),
    .lock         (lock),
    .lock_enable  (lock_enable),
    .lock_clear   (lock_clear),
    .mash_run     (mash_run),
    .mash_load    (mash_load)
  );

  band_search search (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (search_start),
    .abort       (search_abort),
    .value       (word),
    .div_count   (div_count),
    .busy        (search_busy),
    .done        (search_done),
    .error       (search_error),
    .band        (search_band),
    .force_tap   (search_force),
    .count_mid   (count_mid),
    .count_lo    (count_lo),
    .count_hi    (count_hi),
    .window_done (window_done),
    .count       (window_count),
    .window_band (window_band),
    .window_tap  (window_tap)
  );

  gain_trim pump_trim (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .start     (trim_start),
    .value     (target),
    .count_lo  (count_lo),
    .count_mid (count_mid),
    .count_hi  (count_hi),
    .busy      (trim_busy),
    .done      (trim_done),
    .code      (trim_code)
  );

  lock_detect lock_detector (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .enable    (lock_enable),
    .clear     (lock_clear || word_written || override_enable),
    .div_count (div_count),
    .lock      (lock)
  );

  // TEST OVERRIDE AND OUTPUTS
  // A forced control voltage reaches the pump two cycles after it is asked for, and en_clk is a
  // flop that falls one cycle after the request, so the clk_out gate is always shut before vctrl
  // moves and opens only after the force has been released for two cycles.
  always_comb begin
    force_request = override_enable ? override_force : sequencer_force;
    band          = override_enable ? override_band  : sequencer_band;
    trim          = override_enable ? override_trim  : sequencer_trim;
    ctrim         = override_enable ? override_ctrim : sequencer_ctrim;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      force_delayed <= FORCE_OFF;
      force_tap     <= FORCE_OFF;
      en_clk        <= 1'b0;
    end else begin
      force_delayed <= force_request;
      force_tap     <= force_delayed;
      en_clk        <= sequencer_clk && force_request == FORCE_OFF && force_delayed == FORCE_OFF
                       && force_tap == FORCE_OFF;
    end
  end

  // MASH ON DIV_CLK
  word_cdc #(.WIDTH(WORD_BITS)) mash_word_crossing (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .load      (mash_load),
    .word_in   (target),
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .word_out  (mash_word)
  );

  sync2 mash_run_synchroniser (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .in    (mash_run),
    .out   (mash_rst_n)
  );

  mash111 modulator (
    .clk   (div_clk),
    .rst_n (mash_rst_n),
    .n_int (mash_word[20:16]),
    .frac  (mash_word[15:0]),
    .p     (p)
  );

endmodule
