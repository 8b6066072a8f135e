// Routed test block of the first-milestone cells; doc/block.md gives its function.
// conb_1 seeds the two parity chains, low for A and high for B, so that B's chain gives
// the odd-parity bit directly and A's gets it through inv_1.

module isthmus_block_bit (A, B, PARITY_A_IN, PARITY_B_IN, X, E, PARITY_A_OUT, PARITY_B_OUT);
  input A;
  input B;
  input PARITY_A_IN;
  input PARITY_B_IN;
  output X;
  output E;
  output PARITY_A_OUT;
  output PARITY_B_OUT;

  isthmus__xor2_1 difference (.A(A), .B(B), .X(X));
  isthmus__xnor2_1 equal (.A(A), .B(B), .Y(E));
  isthmus__xor2_1 parity_a (.A(PARITY_A_IN), .B(A), .X(PARITY_A_OUT));
  isthmus__xor2_1 parity_b (.A(PARITY_B_IN), .B(B), .X(PARITY_B_OUT));
endmodule

module isthmus_block (A, B, X, E, PAR, PAR_N, PARB_N);
  input [7:0] A;
  input [7:0] B;
  output [7:0] X;
  output [7:0] E;
  output PAR;
  output PAR_N;
  output PARB_N;

  wire low;
  wire high;
  wire [8:0] parity_a;
  wire [8:0] parity_b;

  isthmus__conb_1 tie (.HI(high), .LO(low));
  assign parity_a[0] = low;
  assign parity_b[0] = high;

  isthmus_block_bit bit0 (.A(A[0]), .B(B[0]), .PARITY_A_IN(parity_a[0]), .PARITY_B_IN(parity_b[0]),
                          .X(X[0]), .E(E[0]), .PARITY_A_OUT(parity_a[1]), .PARITY_B_OUT(parity_b[1]));
  isthmus_block_bit bit1 (.A(A[1]), .B(B[1]), .PARITY_A_IN(parity_a[1]), .PARITY_B_IN(parity_b[1]),
                          .X(X[1]), .E(E[1]), .PARITY_A_OUT(parity_a[2]), .PARITY_B_OUT(parity_b[2]));
  isthmus_block_bit bit2 (.A(A[2]), .B(B[2]), .PARITY_A_IN(parity_a[2]), .PARITY_B_IN(parity_b[2]),
                          .X(X[2]), .E(E[2]), .PARITY_A_OUT(parity_a[3]), .PARITY_B_OUT(parity_b[3]));
  isthmus_block_bit bit3 (.A(A[3]), .B(B[3]), .PARITY_A_IN(parity_a[3]), .PARITY_B_IN(parity_b[3]),
                          .X(X[3]), .E(E[3]), .PARITY_A_OUT(parity_a[4]), .PARITY_B_OUT(parity_b[4]));
  isthmus_block_bit bit4 (.A(A[4]), .B(B[4]), .PARITY_A_IN(parity_a[4]), .PARITY_B_IN(parity_b[4]),
                          .X(X[4]), .E(E[4]), .PARITY_A_OUT(parity_a[5]), .PARITY_B_OUT(parity_b[5]));
  isthmus_block_bit bit5 (.A(A[5]), .B(B[5]), .PARITY_A_IN(parity_a[5]), .PARITY_B_IN(parity_b[5]),
                          .X(X[5]), .E(E[5]), .PARITY_A_OUT(parity_a[6]), .PARITY_B_OUT(parity_b[6]));
  isthmus_block_bit bit6 (.A(A[6]), .B(B[6]), .PARITY_A_IN(parity_a[6]), .PARITY_B_IN(parity_b[6]),
                          .X(X[6]), .E(E[6]), .PARITY_A_OUT(parity_a[7]), .PARITY_B_OUT(parity_b[7]));
  isthmus_block_bit bit7 (.A(A[7]), .B(B[7]), .PARITY_A_IN(parity_a[7]), .PARITY_B_IN(parity_b[7]),
                          .X(X[7]), .E(E[7]), .PARITY_A_OUT(parity_a[8]), .PARITY_B_OUT(parity_b[8]));

  assign PAR = parity_a[8];
  assign PARB_N = parity_b[8];
  isthmus__inv_1 odd_parity (.A(parity_a[8]), .Y(PAR_N));
endmodule
