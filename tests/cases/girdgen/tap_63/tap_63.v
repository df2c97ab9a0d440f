module tap_63 (VGND, VPWR);
  inout VGND, VPWR;
endmodule
