// A reaches only diffusion, so its direction must come from this model
module gird_ptpass_1 (A, S, Y, VGND, VNB, VPB, VPWR);
  input A, S;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = S ? A : 1'bz;
endmodule
