// Behaviour of the routed test block, as doc/block.md states it
module reference (A, B, X, E, PAR, PAR_N, PARB_N, PAR_TREE, GT);
  input [7:0] A;
  input [7:0] B;
  output [7:0] X;
  output [7:0] E;
  output PAR;
  output PAR_N;
  output PARB_N;
  output PAR_TREE;
  output GT;

  assign X = A ^ B;
  assign E = ~(A ^ B);
  assign PAR = ^A;
  assign PAR_N = ~^A;
  assign PARB_N = ~^B;
  assign PAR_TREE = ^A;
  assign GT = A > B;
endmodule
