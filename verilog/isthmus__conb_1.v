module isthmus__conb_1 (HI, LO, VPWR, VGND);
  output HI;
  output LO;
  inout VPWR;
  inout VGND;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
