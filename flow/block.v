// Routed test block: the datapath's structural netlist beside a spare group of the row cells that
// the datapath does not use. doc/block.md gives its function.

// The spare group has ports of its own and stays out of the comparison of the datapath's versions
module isthmus_spare_group (A, B, X, Y);
  input A;
  input B;
  output X;
  output Y;

  isthmus__xor2_2 difference (.A(A), .B(B), .X(X));
  isthmus__xnor2_2 equal (.A(A), .B(B), .Y(Y));
endmodule

module isthmus_block (A, B, X, PAR, EQ, GT, SPARE_A, SPARE_B, SPARE_X, SPARE_E);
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

  isthmus_datapath datapath (.A(A), .B(B), .X(X), .PAR(PAR), .EQ(EQ), .GT(GT));
  isthmus_spare_group spare (.A(SPARE_A), .B(SPARE_B), .X(SPARE_X), .Y(SPARE_E));
endmodule
