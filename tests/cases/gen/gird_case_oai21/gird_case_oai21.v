module gird_case_oai21 (A1, A2, B1, Y, VGND, VNB, VPB, VPWR);
  input A1, A2, B1;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = ~((A1 | A2) & B1);
endmodule
