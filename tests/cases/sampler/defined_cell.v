// a cell defined in the netlist itself is no library cell either
module gird_buf_local (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

module gird_sampler (a, y);
  input a;
  output y;
  wire n0, n1;
  gird_inv_2 inv0 (.A(a), .Y(n0));
  gird_inv_2 inv1 (.A(n0), .Y(n1));
  gird_buf_local buf0 (.A(n1), .Y(y));
endmodule
