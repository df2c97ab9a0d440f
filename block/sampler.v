// sampler block: every row cell of the library, in chains that route on the gird site

module gird_sampler (a0, a1, y0, y1, m0, m1);
  input a0, a1;
  output y0, y1, m0, m1;

  wire [3:1] n0, n1;
  wire x0, xn0, x1, xn1;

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

  // xor and xnor of the chains
  gird_xnx2_1 xnx_0 (.A(n0[1]), .B(n1[1]), .X(x0), .XN(xn0));
  gird_xnx2_1 xnx_1 (.A(n0[2]), .B(n1[2]), .X(x1), .XN(xn1));

  // each selects between the two outputs of one xnx2
  gird_mux2_1 mux_0 (.A0(x0), .A1(xn0), .S(n0[3]), .Y(m0));
  gird_mux2_1 mux_1 (.A0(x1), .A1(xn1), .S(n1[3]), .Y(m1));
endmodule
