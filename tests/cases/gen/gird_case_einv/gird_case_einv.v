module gird_case_einv (A, TE, TEB, Z, VGND, VNB, VPB, VPWR);
  input A, TE, TEB;
  output Z;
  inout VGND, VNB, VPB, VPWR;

  assign Z = (TE & ~TEB) ? ~A : 1'bz;
endmodule
