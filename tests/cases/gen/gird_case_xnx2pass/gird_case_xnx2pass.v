module gird_case_xnx2pass (A, B, NX, NXN, VGND, VNB, VPB, VPWR);
  input A, B;
  output NX, NXN;
  inout VGND, VNB, VPB, VPWR;

  assign NX = A ^ B;
  assign NXN = ~(A ^ B);
endmodule
