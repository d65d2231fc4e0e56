// Four-bit LFSR (x^4 + x^3 + 1) without reset, for the mapping check.
module lfsr4 (
  input  wire       clk,
  output wire [3:0] q
);

  reg [3:0] state;

  always @(posedge clk)
    state <= {state[2:0], state[3] ^ state[2]};

  assign q = state;

endmodule
