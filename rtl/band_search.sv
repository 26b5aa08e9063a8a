// Band search on vc_mid counts with a neighbour check, then the tap counts that give the ring's gain.
module band_search
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,          // one cycle, takes value
  input  logic                  abort,
  input  logic [WORD_BITS-1:0]  value,
  input  logic [COUNT_BITS-1:0] div_count,      // free-running, synchronised
  output logic                  busy,
  output logic                  done,           // one cycle
  output logic                  error,
  output logic [2:0]            band,
  output logic [1:0]            force_tap,
  output logic [COUNT_BITS-1:0] count_mid,
  output logic [COUNT_BITS-1:0] count_lo,
  output logic [COUNT_BITS-1:0] count_hi,
  output logic                  window_done,    // one cycle, count valid
  output logic [COUNT_BITS-1:0] count,
  output logic [2:0]            window_band,
  output logic [1:0]            window_tap
);

  // STEPS
  localparam logic [2:0] STEP_TRIAL2 = 3'd0;
  localparam logic [2:0] STEP_TRIAL1 = 3'd1;
  localparam logic [2:0] STEP_TRIAL0 = 3'd2;
  localparam logic [2:0] STEP_BELOW  = 3'd3;
  localparam logic [2:0] STEP_ABOVE  = 3'd4;
  localparam logic [2:0] STEP_LO     = 3'd5;
  localparam logic [2:0] STEP_HI     = 3'd6;
  localparam logic [2:0] STEP_DECIDE = 3'd7;

  logic [2:0]            step;
  logic                  counting;
  logic [10:0]           timer;
  logic [COUNT_BITS-1:0] start_count;
  logic [WORD_BITS-1:0]  target;
  logic [2:0]            found;            // bands kept by the binary search
  logic [COUNT_BITS-1:0] below;
  logic [COUNT_BITS-1:0] measured;
  logic [2:0]            measure_band;
  logic [1:0]            measure_tap;
  logic [2:0]            trial;
  logic [41:0]           product;
  logic [41:0]           addend;
  logic [WORD_BITS-1:0]  multiplier;
  logic                  squaring;
  logic [23:0]           neighbours;

  // MEASUREMENT OF EACH STEP
  always_comb begin
    trial = found;
    case (step)
      STEP_TRIAL2: trial = found | 3'b100;
      STEP_TRIAL1: trial = found | 3'b010;
      STEP_TRIAL0: trial = found | 3'b001;
      default:     trial = found;
    endcase
  end

  always_comb begin
    measure_band = trial;
    measure_tap  = FORCE_MID;
    case (step)
      STEP_ABOVE: measure_band = found + 3'd1;
      STEP_LO: begin
        measure_band = band;
        measure_tap  = FORCE_LO;
      end
      STEP_HI: begin
        measure_band = band;
        measure_tap  = FORCE_HI;
      end
      default: ;
    endcase
  end

  assign measured = div_count - start_count;

  // WINDOWS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      error       <= 1'b0;
      band        <= '0;
      force_tap   <= FORCE_OFF;
      count_mid   <= '0;
      count_lo    <= '0;
      count_hi    <= '0;
      window_done <= 1'b0;
      count       <= '0;
      window_band <= '0;
      window_tap  <= FORCE_OFF;
      step        <= STEP_TRIAL2;
      counting    <= 1'b0;
      timer       <= '0;
      start_count <= '0;
      target      <= '0;
      found       <= '0;
      below       <= '0;
      product     <= '0;
      addend      <= '0;
      multiplier  <= '0;
      squaring    <= 1'b0;
      neighbours  <= '0;
    end else begin
      done        <= 1'b0;
      window_done <= 1'b0;

      if (abort) begin
        busy      <= 1'b0;
        force_tap <= FORCE_OFF;
      end else if (start) begin
        busy      <= 1'b1;
        error     <= 1'b0;
        target    <= value;
        found     <= '0;
        step      <= STEP_TRIAL2;
        counting  <= 1'b0;
        timer     <= '0;
        band      <= 3'b100;
        force_tap <= FORCE_MID;
      end else if (busy && step == STEP_DECIDE) begin
        // NEIGHBOUR CHECK
        // Keep the lower band when target / below <= above / target. The two products are
        // formed by shift and add, below times above first, then the target squared.
        band      <= measure_band;
        force_tap <= measure_tap;
        if (multiplier != '0) begin
          if (multiplier[0])
            product <= product + addend;
          addend     <= addend << 1;
          multiplier <= multiplier >> 1;
        end else if (!squaring) begin
          squaring   <= 1'b1;
          neighbours <= product[23:0];
          product    <= '0;
          addend     <= 42'(target);
          multiplier <= target;
        end else begin
          if ({2'b00, product} <= {neighbours, 20'b0}) begin
            band      <= found;
            count_mid <= below;
          end else begin
            band      <= found + 3'd1;
            count_mid <= count;
          end
          step     <= STEP_LO;
          counting <= 1'b0;
          timer    <= '0;
        end
      end else if (busy) begin
        band      <= measure_band;
        force_tap <= measure_tap;
        timer     <= timer + 1'b1;

        if (!counting) begin
          if (timer == 11'(SETTLE_CYCLES - 1)) begin
            counting    <= 1'b1;
            timer       <= '0;
            start_count <= div_count;
          end
        end else if (timer == 11'(COUNT_CYCLES - 1)) begin
          counting    <= 1'b0;
          timer       <= '0;
          window_done <= 1'b1;
          count       <= measured;
          window_band <= measure_band;
          window_tap  <= measure_tap;

          case (step)
            STEP_TRIAL2, STEP_TRIAL1, STEP_TRIAL0: begin
              if ((32'(measured) << 10) <= 32'(target))
                found <= trial;
              step <= step + 3'd1;
            end
            STEP_BELOW: begin
              below <= measured;
              if (found == 3'd7) begin
                band      <= found;
                count_mid <= measured;
                step      <= STEP_LO;
              end else begin
                step <= STEP_ABOVE;
              end
            end
            STEP_ABOVE: begin
              step       <= STEP_DECIDE;
              squaring   <= 1'b0;
              product    <= '0;
              addend     <= 42'(below);
              multiplier <= WORD_BITS'(measured);
            end
            STEP_LO: begin
              count_lo <= measured;
              step     <= STEP_HI;
            end
            default: begin
              count_hi  <= measured;
              error     <= out_of_reach(target, count_lo, measured);
              busy      <= 1'b0;
              done      <= 1'b1;
              force_tap <= FORCE_MID;
            end
          endcase
        end
      end
    end
  end

endmodule
