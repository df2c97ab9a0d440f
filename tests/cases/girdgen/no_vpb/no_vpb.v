module no_vpb (A, Y, VGND, VNB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPWR;

  assign Y = ~A;
endmodule
