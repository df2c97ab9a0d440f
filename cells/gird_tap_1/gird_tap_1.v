module gird_tap_1 (VGND, VPWR);
  inout VGND, VPWR;
endmodule
