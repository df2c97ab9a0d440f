module gird_case_xor2s (A, B, Y, VGND, VNB, VPB, VPWR);
  input A, B;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = A ^ B;
endmodule
