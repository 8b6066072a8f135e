// Behaviour of the routed test block, as doc/block.md states it
module reference (A, B, X, PAR, EQ, GT, SPARE_A, SPARE_B, SPARE_X, SPARE_E);
  input [7:0] A;
  input [7:0] B;
  output [7:0] X;
  output PAR;
  output EQ;
  output GT;
  input SPARE_A;
  input SPARE_B;
  output SPARE_X;
  output SPARE_E;

  assign X = A ^ B;
  assign PAR = ^A;
  assign EQ = A == B;
  assign GT = A > B;
  assign SPARE_X = SPARE_A ^ SPARE_B;
  assign SPARE_E = ~(SPARE_A ^ SPARE_B);
endmodule
