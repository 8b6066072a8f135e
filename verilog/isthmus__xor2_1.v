module isthmus__xor2_1 (A, B, X, VPWR, VGND);
  input A;
  input B;
  output X;
  inout VPWR;
  inout VGND;

  assign X = A ^ B;
endmodule
