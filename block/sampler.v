// sampler block: every row cell of the library, in chains that route on the gird site

module gird_sampler (a0, a1, y0, y1);
  input a0, a1;
  output y0, y1;

  wire [3:1] n0, n1;

  // chain 0
  gird_inv_2 inv0_0 (.A(a0), .Y(n0[1]));
  gird_inv_2 inv0_1 (.A(n0[1]), .Y(n0[2]));
  gird_inv_2 inv0_2 (.A(n0[2]), .Y(n0[3]));
  gird_inv_2 inv0_3 (.A(n0[3]), .Y(y0));

  // chain 1
  gird_inv_2 inv1_0 (.A(a1), .Y(n1[1]));
  gird_inv_2 inv1_1 (.A(n1[1]), .Y(n1[2]));
  gird_inv_2 inv1_2 (.A(n1[2]), .Y(n1[3]));
  gird_inv_2 inv1_3 (.A(n1[3]), .Y(y1));
endmodule
