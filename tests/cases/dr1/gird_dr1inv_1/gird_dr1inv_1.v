module gird_dr1inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = ~A;
endmodule
