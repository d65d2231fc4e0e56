// Toggle flop whose D is the inverse of its output, so that an inverter stands beside it.
module toggle (
  input  wire clk,
  output wire q
);

  reg state;

  always @(posedge clk)
    state <= ~state;

  assign q = state;

endmodule
