module isthmus__tap_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
