// the first inverter's output drives nothing
module gird_sampler (a, y);
  input a;
  output y;
  wire dangling;
  gird_inv_2 inv0 (.A(a), .Y(dangling));
  gird_inv_2 inv1 (.A(a), .Y(y));
endmodule
