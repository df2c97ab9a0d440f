module gird_case_nand2 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A, B;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = ~(A & B);
endmodule
