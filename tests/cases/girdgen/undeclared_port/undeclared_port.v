// undeclared_port: VNB is missing from the port list and the declarations
module undeclared_port (A, Y, VGND, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VPB, VPWR;

  assign Y = ~A;
endmodule
