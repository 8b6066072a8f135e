// Bitwise compare and parity of two unsigned words.
// X flags the bits in which A and B differ, PAR is the parity of A, EQ is high when the words
// are equal and GT when A is greater than B. The outputs are purely combinational, and WIDTH
// sets the word width of the slice.

module compare_parity #(
  parameter WIDTH = 8
) (
  input  wire [WIDTH-1:0] A,
  input  wire [WIDTH-1:0] B,
  output wire [WIDTH-1:0] X,
  output wire             PAR,
  output wire             EQ,
  output wire             GT
);

  assign X   = A ^ B;
  assign PAR = ^A;
  assign EQ  = (A == B);
  assign GT  = (A > B);

endmodule
