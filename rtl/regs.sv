// APB register block of the PLL's control logic.
module regs
  import calibration_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // APB
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [5:0]            paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,

  // CTRL and FREQ
  output logic                  enable,
  output logic                  recalibrate,     // one cycle
  output logic [WORD_BITS-1:0]  word,
  output logic                  word_written,    // one cycle, accepted writes only

  // STATUS and CAL
  input  logic                  lock,
  input  logic                  cal_error,
  input  logic [3:0]            state,
  input  logic [2:0]            band,
  input  logic [3:0]            trim,
  input  logic [2:0]            ctrim,
  input  logic [COUNT_BITS-1:0] count_mid,
  input  logic [COUNT_BITS-1:0] count_lo,
  input  logic [COUNT_BITS-1:0] count_hi,
  input  logic [7:0]            rc_cycles,

  // OVERRIDE
  output logic                  override_enable,
  output logic [1:0]            override_force,
  output logic [2:0]            override_band,
  output logic [3:0]            override_trim,
  output logic [2:0]            override_ctrim
);

  // ADDRESS MAP
  localparam logic [5:0] ADDR_CTRL     = 6'h00;
  localparam logic [5:0] ADDR_FREQ     = 6'h04;
  localparam logic [5:0] ADDR_STATUS   = 6'h08;
  localparam logic [5:0] ADDR_CAL      = 6'h0C;
  localparam logic [5:0] ADDR_GAIN     = 6'h10;
  localparam logic [5:0] ADDR_OVERRIDE = 6'h14;

  localparam logic [WORD_BITS-1:0] WORD_RESET = 21'h0D_3333;   // 13.2, 3.3 GHz

  logic write;
  logic freq_error;
  logic word_ok;

  assign pready  = 1'b1;
  assign write   = psel && penable && pwrite;
  assign word_ok = (pwdata >= WORD_MIN) && (pwdata <= WORD_MAX);

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      recalibrate     <= 1'b0;
      word            <= WORD_RESET;
      word_written    <= 1'b0;
      freq_error      <= 1'b0;
      override_enable <= 1'b0;
      override_force  <= FORCE_OFF;
      override_band   <= '0;
      override_trim   <= '0;
      override_ctrim  <= '0;
    end else begin
      recalibrate  <= 1'b0;
      word_written <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable      <= pwdata[0];
            recalibrate <= pwdata[1];
          end
          ADDR_FREQ: begin
            // a word outside 8.0 to 16.0 only raises the error bit
            if (word_ok) begin
              word         <= pwdata[WORD_BITS-1:0];
              word_written <= 1'b1;
              freq_error   <= 1'b0;
            end else begin
              freq_error   <= 1'b1;
            end
          end
          ADDR_OVERRIDE: begin
            override_enable <= pwdata[0];
            override_force  <= pwdata[5:4];
            override_band   <= pwdata[10:8];
            override_trim   <= pwdata[15:12];
            override_ctrim  <= pwdata[18:16];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CTRL:     prdata = {31'b0, enable};
        ADDR_FREQ:     prdata = {11'b0, word};
        ADDR_STATUS:   prdata = {13'b0, ctrim, trim, 1'b0, band, state, 1'b0, freq_error, cal_error, lock};
        ADDR_CAL:      prdata = {8'b0, rc_cycles, 4'b0, count_mid};
        ADDR_GAIN:     prdata = {4'b0, count_hi, 4'b0, count_lo};
        ADDR_OVERRIDE: prdata = {13'b0, override_ctrim, override_trim, 1'b0, override_band,
                                 2'b0, override_force, 3'b0, override_enable};
        default:       prdata = '0;
      endcase
    end
  end

endmodule
