// an input tied to a constant, which no tie cell drives yet
module gird_sampler (a, y);
  input a;
  output y;
  wire n;
  gird_inv_2 inv0 (.A(1'b0), .Y(n));
  gird_inv_2 inv1 (.A(n), .Y(y));
endmodule
