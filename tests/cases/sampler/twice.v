// two inverters in one chain, the least that the check takes
module gird_sampler (a, y);
  input a;
  output y;
  wire n;
  gird_inv_2 inv0 (.A(a), .Y(n));
  gird_inv_2 inv1 (.A(n), .Y(y));
endmodule
