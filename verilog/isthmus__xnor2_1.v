module isthmus__xnor2_1 (A, B, Y, VPWR, VGND);
  input A;
  input B;
  output Y;
  inout VPWR;
  inout VGND;

  assign Y = ~(A ^ B);
endmodule
