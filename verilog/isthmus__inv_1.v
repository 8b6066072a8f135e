module isthmus__inv_1 (A, Y, VPWR, VGND);
  input A;
  output Y;
  inout VPWR;
  inout VGND;

  assign Y = ~A;
endmodule
