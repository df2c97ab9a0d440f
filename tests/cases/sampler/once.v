// one inverter, one fewer than the check takes
module gird_sampler (a, y);
  input a;
  output y;
  gird_inv_2 inv0 (.A(a), .Y(y));
endmodule
