// Start-up and retune sequencer of the PLL: regulator, RC trim, band search, gain trim and lock.
module sequencer
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // REGISTERS
  input  logic                  enable,
  input  logic                  recalibrate,
  input  logic [WORD_BITS-1:0]  word,
  input  logic                  word_written,
  output logic [3:0]            state,
  output logic                  cal_error,
  output logic [7:0]            rc_cycles,

  // ANALOG CONTROLS
  output logic                  en_bias,
  output logic                  en_ldo,
  output logic                  en_clk,
  output logic                  rc_start,
  input  logic                  rc_done,        // synchronised
  output logic [1:0]            force_tap,
  output logic [2:0]            band,
  output logic [3:0]            trim,
  output logic [2:0]            ctrim,

  // BAND SEARCH
  output logic                  search_start,
  output logic                  search_abort,
  input  logic                  search_busy,
  input  logic                  search_done,
  input  logic                  search_error,
  input  logic [2:0]            search_band,
  input  logic [1:0]            search_force,
  input  logic [COUNT_BITS-1:0] count_lo,
  input  logic [COUNT_BITS-1:0] count_hi,

  // GAIN TRIM
  output logic                  trim_start,
  output logic [WORD_BITS-1:0]  target,
  input  logic                  trim_done,
  input  logic [3:0]            trim_code,

  // LOOP AND DIVIDER
  input  logic                  lock,
  output logic                  lock_enable,
  output logic                  lock_clear,
  output logic                  mash_run,
  output logic                  mash_load
);

  // STATES
  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] POWER_UP    = 4'd1;
  localparam logic [3:0] RC_TRIM     = 4'd2;
  localparam logic [3:0] BAND_SEARCH = 4'd3;
  localparam logic [3:0] GAIN_TRIM   = 4'd4;
  localparam logic [3:0] CLOSE       = 4'd5;
  localparam logic [3:0] LOCKING     = 4'd6;
  localparam logic [3:0] LOCKED      = 4'd7;
  localparam logic [3:0] RETUNE      = 4'd8;
  localparam logic [3:0] RELOCK      = 4'd9;
  localparam logic [3:0] CAL_ERROR   = 4'd10;

  // PHASE LENGTHS IN REFERENCE CYCLES
  localparam int POWER_CYCLES     = 3500;     // 14 us, six time constants of the filtered vref_ldo at ss
  localparam int DISCHARGE_CYCLES = 16;
  localparam int RC_LATENCY       = 2;        // rc_done synchroniser
  localparam int CLOSE_CYCLES     = 256;      // C2 charged to vc_mid before release
  localparam int RETUNE_CYCLES    = 16;       // shortest spacing of words to the divider
  localparam int RELOCK_CYCLES    = 4096;

  logic [12:0] timer;
  logic        timing;                         // RC timer released
  logic        retune_open;                    // clk_out stays open through this retune
  logic        trim_ready;
  logic        in_reach;
  logic        choosing;                       // RC trim code search
  logic [7:0]  rc_count;
  logic [16:0] rc_product;                     // rc_cycles (72 + 15 code)
  logic [16:0] rc_error;
  logic [16:0] rc_best;
  logic [2:0]  rc_code;

  assign in_reach = !out_of_reach(word, count_lo, count_hi);
  assign rc_count = 8'(timer - 13'(RC_LATENCY));
  assign rc_error = (rc_product >= 17'(RC_TARGET)) ? rc_product - 17'(RC_TARGET)
                                                    : 17'(RC_TARGET) - rc_product;

  always_comb begin
    lock_enable = (state == LOCKING) || (state == LOCKED) || (state == RETUNE) || (state == RELOCK);
    band        = search_band;
    force_tap   = FORCE_OFF;
    case (state)
      BAND_SEARCH:                 force_tap = search_busy ? search_force : FORCE_OFF;
      GAIN_TRIM, CLOSE, CAL_ERROR: force_tap = FORCE_MID;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cal_error    <= 1'b0;
      rc_cycles    <= '0;
      en_bias      <= 1'b0;
      en_ldo       <= 1'b0;
      en_clk       <= 1'b0;
      rc_start     <= 1'b1;
      trim         <= 4'd8;
      ctrim        <= 3'd2;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      trim_start   <= 1'b0;
      target       <= '0;
      lock_clear   <= 1'b0;
      mash_run     <= 1'b0;
      mash_load    <= 1'b0;
      timer        <= '0;
      timing       <= 1'b0;
      retune_open  <= 1'b0;
      trim_ready   <= 1'b0;
      choosing     <= 1'b0;
      rc_product   <= '0;
      rc_best      <= '1;
      rc_code      <= '0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      trim_start   <= 1'b0;
      lock_clear   <= 1'b0;
      mash_load    <= 1'b0;
      timer        <= timer + 1'b1;

      if (!enable) begin
        state        <= IDLE;
        en_bias      <= 1'b0;
        en_ldo       <= 1'b0;
        en_clk       <= 1'b0;
        rc_start     <= 1'b1;
        mash_run     <= 1'b0;
        cal_error    <= 1'b0;
        search_abort <= search_busy;
      end else if (recalibrate && state != IDLE && state != POWER_UP) begin
        state    <= RC_TRIM;
        en_clk   <= 1'b0;
        rc_start <= 1'b1;
        mash_run <= 1'b0;
        timer    <= '0;
        timing   <= 1'b0;
        choosing <= 1'b0;
        search_abort <= search_busy;
      end else begin
        case (state)

          IDLE: begin
            state   <= POWER_UP;
            en_bias <= 1'b1;
            en_ldo  <= 1'b1;
            timer   <= '0;
          end

          POWER_UP: begin
            if (timer == 13'(POWER_CYCLES - 1)) begin
              state    <= RC_TRIM;
              timer    <= '0;
              timing   <= 1'b0;
              choosing <= 1'b0;
            end
          end

          // The timer holds the replica discharged while rc_start is high and
          // runs from its falling edge; the count drops the synchroniser's delay.
          RC_TRIM: begin
            if (choosing) begin
              if (rc_error < rc_best) begin
                rc_best <= rc_error;
                ctrim   <= rc_code;
              end
              rc_product <= rc_product + ({9'b0, rc_cycles} << 4) - {9'b0, rc_cycles};
              rc_code    <= rc_code + 3'd1;
              if (rc_code == 3'd7) begin
                choosing     <= 1'b0;
                state        <= BAND_SEARCH;
                search_start <= 1'b1;
                cal_error    <= 1'b0;
              end
            end else if (!timing) begin
              if (timer == 13'(DISCHARGE_CYCLES - 1)) begin
                rc_start <= 1'b0;
                timing   <= 1'b1;
                timer    <= '0;
              end
            end else if (rc_done || timer == 13'd255 + 13'(RC_LATENCY)) begin
              rc_start   <= 1'b1;
              timing     <= 1'b0;
              choosing   <= 1'b1;
              rc_cycles  <= rc_count;
              rc_product <= ({9'b0, rc_count} << 6) + ({9'b0, rc_count} << 3);
              rc_best    <= '1;
              rc_code    <= '0;
            end
          end

          BAND_SEARCH: begin
            if (word_written) begin
              search_start <= 1'b1;
            end else if (search_done) begin
              if (search_error) begin
                state     <= CAL_ERROR;
                cal_error <= 1'b1;
              end else begin
                state      <= GAIN_TRIM;
                target     <= word;
                trim_start <= 1'b1;
                trim_ready <= 1'b0;
                mash_load  <= 1'b1;
                timer      <= '0;
              end
            end
          end

          GAIN_TRIM: begin
            if (word_written) begin
              state        <= BAND_SEARCH;
              search_start <= 1'b1;
            end else if (trim_done) begin
              trim     <= trim_code;
              state    <= CLOSE;
              mash_run <= 1'b1;
              timer    <= '0;
            end
          end

          CLOSE: begin
            if (word_written) begin
              state        <= BAND_SEARCH;
              mash_run     <= 1'b0;
              search_start <= 1'b1;
            end else if (timer == 13'(CLOSE_CYCLES - 1)) begin
              state      <= LOCKING;
              lock_clear <= 1'b1;
            end
          end

          LOCKING, LOCKED, RELOCK, RETUNE: begin
            if (word_written) begin
              if (in_reach) begin
                // in-band retune: the loop stays closed and the new N takes a new trim
                retune_open <= (state == LOCKED) || ((state == RETUNE || state == RELOCK) && retune_open);
                state       <= RETUNE;
                target      <= word;
                trim_start  <= 1'b1;
                trim_ready  <= 1'b0;
                timer       <= '0;
              end else begin
                state        <= BAND_SEARCH;
                en_clk       <= 1'b0;
                mash_run     <= 1'b0;
                search_start <= 1'b1;
              end
            end else begin
              case (state)
                LOCKING: begin
                  if (lock) begin
                    state  <= LOCKED;
                    en_clk <= 1'b1;
                  end
                end
                LOCKED: begin
                  if (!lock) begin
                    state  <= LOCKING;
                    en_clk <= 1'b0;
                  end
                end
                RETUNE: begin
                  if (trim_done) begin
                    trim       <= trim_code;
                    trim_ready <= 1'b1;
                  end
                  if ((trim_done || trim_ready) && timer >= 13'(RETUNE_CYCLES - 1)) begin
                    state      <= retune_open ? RELOCK : LOCKING;
                    en_clk     <= retune_open;
                    mash_load  <= 1'b1;
                    lock_clear <= 1'b1;
                    timer      <= '0;
                  end
                end
                default: begin
                  if (lock) begin
                    state <= LOCKED;
                  end else if (timer == 13'(RELOCK_CYCLES - 1)) begin
                    state  <= LOCKING;
                    en_clk <= 1'b0;
                  end
                end
              endcase
            end
          end

          CAL_ERROR: begin
            if (word_written) begin
              state        <= BAND_SEARCH;
              cal_error    <= 1'b0;
              search_start <= 1'b1;
            end
          end

          default: state <= IDLE;

        endcase
      end
    end
  end

endmodule
