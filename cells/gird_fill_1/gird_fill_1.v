module gird_fill_1 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule
