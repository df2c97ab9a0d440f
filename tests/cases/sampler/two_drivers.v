// two inverters drive one net
module gird_sampler (a, y);
  input a;
  output y;
  gird_inv_2 inv0 (.A(a), .Y(y));
  gird_inv_2 inv1 (.A(a), .Y(y));
endmodule
