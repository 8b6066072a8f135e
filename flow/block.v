// Routed test block of the library's cells; doc/block.md gives its function.
// conb_1 seeds the two parity chains, low for A and high for B, so that B's chain gives
// the odd-parity bit directly and A's gets it through inv_1. It also ties the compare's
// ripple low below bit 0, holds one input of every side term high and ties the ninth input
// of the xor3_1 parity tree low.

module isthmus_block_bit (A, B, SIDE, HIGH, PARITY_A_IN, PARITY_B_IN, RIPPLE_IN, X, E, PARITY_A_OUT,
                         PARITY_B_OUT, RIPPLE_OUT);
  // The upper four bits drive X and E with the drive-2 cells
  parameter STRONG = 0;

  input A;
  input B;
  input SIDE;
  input HIGH;
  input PARITY_A_IN;
  input PARITY_B_IN;
  input RIPPLE_IN;
  output X;
  output E;
  output PARITY_A_OUT;
  output PARITY_B_OUT;
  output RIPPLE_OUT;

  wire side_term;

  generate
    if (STRONG) begin : drive_2
      isthmus__xor2_2 difference (.A(A), .B(B), .X(X));
      isthmus__xnor2_2 equal (.A(A), .B(B), .Y(E));
    end else begin : drive_1
      isthmus__xor2_1 difference (.A(A), .B(B), .X(X));
      isthmus__xnor2_1 equal (.A(A), .B(B), .Y(E));
    end
  endgenerate
  isthmus__xor2_1 parity_a (.A(PARITY_A_IN), .B(A), .X(PARITY_A_OUT));
  isthmus__xor2_1 parity_b (.A(PARITY_B_IN), .B(B), .X(PARITY_B_OUT));
  // NOR(E, SIDE) is A & !B with SIDE = B, on even bits, and !A & B with SIDE = A, on odd bits
  isthmus__a21oi_1 side (.A1(E), .A2(HIGH), .B1(SIDE), .Y(side_term));
  isthmus__a21oi_1 ripple (.A1(E), .A2(RIPPLE_IN), .B1(side_term), .Y(RIPPLE_OUT));
endmodule

module isthmus_block (A, B, X, E, PAR, PAR_N, PARB_N, PAR_TREE, GT);
  input [7:0] A;
  input [7:0] B;
  output [7:0] X;
  output [7:0] E;
  output PAR;
  output PAR_N;
  output PARB_N;
  output PAR_TREE;
  output GT;

  wire low;
  wire high;
  wire [8:0] parity_a;
  wire [8:0] parity_b;
  // A > B over the bits below, inverted after even bits and true after odd bits
  wire [8:0] ripple;

  isthmus__conb_1 tie (.HI(high), .LO(low));
  assign parity_a[0] = low;
  assign parity_b[0] = high;
  assign ripple[0] = low;

  isthmus_block_bit bit0 (.A(A[0]), .B(B[0]), .SIDE(B[0]), .HIGH(high), .PARITY_A_IN(parity_a[0]),
                          .PARITY_B_IN(parity_b[0]), .RIPPLE_IN(ripple[0]), .X(X[0]), .E(E[0]),
                          .PARITY_A_OUT(parity_a[1]), .PARITY_B_OUT(parity_b[1]), .RIPPLE_OUT(ripple[1]));
  isthmus_block_bit bit1 (.A(A[1]), .B(B[1]), .SIDE(A[1]), .HIGH(high), .PARITY_A_IN(parity_a[1]),
                          .PARITY_B_IN(parity_b[1]), .RIPPLE_IN(ripple[1]), .X(X[1]), .E(E[1]),
                          .PARITY_A_OUT(parity_a[2]), .PARITY_B_OUT(parity_b[2]), .RIPPLE_OUT(ripple[2]));
  isthmus_block_bit bit2 (.A(A[2]), .B(B[2]), .SIDE(B[2]), .HIGH(high), .PARITY_A_IN(parity_a[2]),
                          .PARITY_B_IN(parity_b[2]), .RIPPLE_IN(ripple[2]), .X(X[2]), .E(E[2]),
                          .PARITY_A_OUT(parity_a[3]), .PARITY_B_OUT(parity_b[3]), .RIPPLE_OUT(ripple[3]));
  isthmus_block_bit bit3 (.A(A[3]), .B(B[3]), .SIDE(A[3]), .HIGH(high), .PARITY_A_IN(parity_a[3]),
                          .PARITY_B_IN(parity_b[3]), .RIPPLE_IN(ripple[3]), .X(X[3]), .E(E[3]),
                          .PARITY_A_OUT(parity_a[4]), .PARITY_B_OUT(parity_b[4]), .RIPPLE_OUT(ripple[4]));
  isthmus_block_bit #(.STRONG(1)) bit4 (.A(A[4]), .B(B[4]), .SIDE(B[4]), .HIGH(high), .PARITY_A_IN(parity_a[4]),
                          .PARITY_B_IN(parity_b[4]), .RIPPLE_IN(ripple[4]), .X(X[4]), .E(E[4]),
                          .PARITY_A_OUT(parity_a[5]), .PARITY_B_OUT(parity_b[5]), .RIPPLE_OUT(ripple[5]));
  isthmus_block_bit #(.STRONG(1)) bit5 (.A(A[5]), .B(B[5]), .SIDE(A[5]), .HIGH(high), .PARITY_A_IN(parity_a[5]),
                          .PARITY_B_IN(parity_b[5]), .RIPPLE_IN(ripple[5]), .X(X[5]), .E(E[5]),
                          .PARITY_A_OUT(parity_a[6]), .PARITY_B_OUT(parity_b[6]), .RIPPLE_OUT(ripple[6]));
  isthmus_block_bit #(.STRONG(1)) bit6 (.A(A[6]), .B(B[6]), .SIDE(B[6]), .HIGH(high), .PARITY_A_IN(parity_a[6]),
                          .PARITY_B_IN(parity_b[6]), .RIPPLE_IN(ripple[6]), .X(X[6]), .E(E[6]),
                          .PARITY_A_OUT(parity_a[7]), .PARITY_B_OUT(parity_b[7]), .RIPPLE_OUT(ripple[7]));
  isthmus_block_bit #(.STRONG(1)) bit7 (.A(A[7]), .B(B[7]), .SIDE(A[7]), .HIGH(high), .PARITY_A_IN(parity_a[7]),
                          .PARITY_B_IN(parity_b[7]), .RIPPLE_IN(ripple[7]), .X(X[7]), .E(E[7]),
                          .PARITY_A_OUT(parity_a[8]), .PARITY_B_OUT(parity_b[8]), .RIPPLE_OUT(ripple[8]));

  assign PAR = parity_a[8];
  assign PARB_N = parity_b[8];
  isthmus__inv_1 odd_parity (.A(parity_a[8]), .Y(PAR_N));
  isthmus__buf_2 greater (.A(ripple[8]), .X(GT));

  // Parity of A again, from two levels of xor3_1 as the datapath's tree
  wire [2:0] parity_tree;
  isthmus__xor3_1 tree_low (.A(A[0]), .B(A[1]), .C(A[2]), .X(parity_tree[0]));
  isthmus__xor3_1 tree_middle (.A(A[3]), .B(A[4]), .C(A[5]), .X(parity_tree[1]));
  isthmus__xor3_1 tree_high (.A(A[6]), .B(A[7]), .C(low), .X(parity_tree[2]));
  isthmus__xor3_1 tree_top (.A(parity_tree[0]), .B(parity_tree[1]), .C(parity_tree[2]), .X(PAR_TREE));
endmodule
