module gird_xnx2_1 (A, B, X, XN, VGND, VNB, VPB, VPWR);
  input A, B;
  output X, XN;
  inout VGND, VNB, VPB, VPWR;

  assign X = A ^ B;
  assign XN = ~(A ^ B);
endmodule
