// Behavioural model of the datapath macro, for signoff's logic check of its transistors. make datapath
// proves it equal to compare_parity at WIDTH = 8, as it does the structural netlist.
module isthmus_datapath (A, B, X, PAR, EQ, GT);
  input [7:0] A, B;
  output [7:0] X;
  output PAR, EQ, GT;

  assign X = A ^ B;
  assign PAR = ^A;
  assign EQ = A == B;
  assign GT = A > B;
endmodule
