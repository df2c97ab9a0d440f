module gird_mux2_1 (A0, A1, S, Y, VGND, VNB, VPB, VPWR);
  input A0, A1, S;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = S ? A1 : A0;
endmodule
