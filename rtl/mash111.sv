// Third-order MASH 1-1-1 modulator that sets the divider's modulus each cycle.
module mash111 (
  input  logic        clk,    // div_clk or modout
  input  logic        rst_n,
  input  logic [4:0]  n_int,
  input  logic [15:0] frac,
  output logic [4:0]  p
);

  localparam logic [15:0] SEED    = 16'h0001;
  localparam logic [4:0]  P_RESET = 5'd16;

  logic [15:0] acc1, acc2, acc3;
  logic [15:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;
  logic        carry2_d, carry3_d, carry3_dd;
  logic [3:0]  y;                  // two's complement, -3 to +4

  // ACCUMULATORS
  assign {carry1, sum1} = {1'b0, acc1} + {1'b0, frac};
  assign {carry2, sum2} = {1'b0, acc2} + {1'b0, sum1};
  assign {carry3, sum3} = {1'b0, acc3} + {1'b0, sum2};

  // ERROR CANCELLATION
  assign y = {3'b000, carry1}
           + {3'b000, carry2} - {3'b000, carry2_d}
           + {3'b000, carry3} - {2'b00, carry3_d, 1'b0} + {3'b000, carry3_dd};

  // STATE AND OUTPUT
  // p resets to 16, a legal modulus with the slowest div_clk in use, so the
  // divider keeps clocking this register while the modulator is held in reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= SEED;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      p         <= P_RESET;
    end else begin
      acc1      <= sum1;
      acc2      <= sum2;
      acc3      <= sum3;
      carry2_d  <= carry2;
      carry3_d  <= carry3;
      carry3_dd <= carry3_d;
      p         <= n_int + {y[3], y};
    end
  end

endmodule
