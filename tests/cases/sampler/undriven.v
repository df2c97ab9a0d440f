// the second inverter's input has no driver
module gird_sampler (a, y0, y1);
  input a;
  output y0, y1;
  wire floating;
  gird_inv_2 inv0 (.A(a), .Y(y0));
  gird_inv_2 inv1 (.A(floating), .Y(y1));
endmodule
