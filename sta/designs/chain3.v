// Three DFFHQNx2_ASAP7_75t_L flops in a chain, each inverting output driving the next flop's D.
module chain3 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  wire n1;
  wire n2;
  wire n3;

  DFFHQNx2_ASAP7_75t_L ff1 (.CLK(CLK), .D(D), .QN(n1));
  DFFHQNx2_ASAP7_75t_L ff2 (.CLK(CLK), .D(n1), .QN(n2));
  DFFHQNx2_ASAP7_75t_L ff3 (.CLK(CLK), .D(n2), .QN(n3));

  assign Q = n3;
endmodule
