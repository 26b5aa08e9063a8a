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
  logic [2:0]  carry1_line, carry2_line, carry3_line;   // newest in bit 0
  logic [4:0]  n_int_line [3];
  logic [2:0]  filled;
  logic [4:0]  n_int_aligned;
  logic [3:0]  y;                  // two's complement, -3 to +4

  // ACCUMULATORS
  // Each stage adds the registered sum of the stage before it, so a div_clk path crosses one adder
  // and each stage runs a clock behind the one before. acc2 holds on the first clock after reset,
  // while acc1 holds the seed rather than a sum, so y is the sequence of the same modulator without
  // pipeline registers, three clocks late.
  assign {carry1, sum1} = {1'b0, acc1} + {1'b0, frac};
  assign {carry2, sum2} = {1'b0, acc2} + {1'b0, acc1};
  assign {carry3, sum3} = {1'b0, acc3} + {1'b0, acc2};

  // ERROR CANCELLATION
  // carry1 two clocks late and carry2 one clock late line up with carry3 from the same input.
  assign y = {3'b000, carry1_line[2]}
           + {3'b000, carry2_line[1]} - {3'b000, carry2_line[2]}
           + {3'b000, carry3_line[0]} - {2'b00, carry3_line[1], 1'b0} + {3'b000, carry3_line[2]};

  // WORD ALIGNMENT
  // n_int follows frac through the pipeline, so a new word reaches p whole. Until the first word
  // is through, y is zero and p takes n_int as it stands.
  assign n_int_aligned = filled[2] ? n_int_line[2] : n_int;

  // STATE AND OUTPUT
  // p resets to 16, a legal modulus with the slowest div_clk in use, so the
  // divider keeps clocking this register while the modulator is held in reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1          <= SEED;
      acc2          <= '0;
      acc3          <= '0;
      carry1_line   <= '0;
      carry2_line   <= '0;
      carry3_line   <= '0;
      n_int_line[0] <= '0;
      n_int_line[1] <= '0;
      n_int_line[2] <= '0;
      filled        <= '0;
      p             <= P_RESET;
    end else begin
      acc1          <= sum1;
      if (filled[0])
        acc2        <= sum2;
      acc3          <= sum3;
      carry1_line   <= {carry1_line[1:0], carry1};
      carry2_line   <= {carry2_line[1:0], carry2};
      carry3_line   <= {carry3_line[1:0], carry3};
      n_int_line[0] <= n_int;
      n_int_line[1] <= n_int_line[0];
      n_int_line[2] <= n_int_line[1];
      filled        <= {filled[1:0], 1'b1};
      p             <= n_int_aligned + {y[3], y};
    end
  end

endmodule
