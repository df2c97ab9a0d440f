module tap_62 (VGND, VPWR);
  inout VGND, VPWR;
endmodule
