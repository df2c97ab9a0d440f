// an instance of a cell that the library does not have
module gird_sampler (a, y);
  input a;
  output y;
  wire n0, n1;
  gird_inv_2 inv0 (.A(a), .Y(n0));
  gird_inv_2 inv1 (.A(n0), .Y(n1));
  gird_nand2_1 nand0 (.A(n1), .B(a), .Y(y));
endmodule
