// every row cell twice, the least that the check takes
module gird_sampler (a, b, y, m0, m1);
  input a, b;
  output y, m0, m1;
  wire n, x0, xn0, x1, xn1;
  gird_inv_2 inv0 (.A(a), .Y(n));
  gird_inv_2 inv1 (.A(n), .Y(y));
  gird_xnx2_1 xnx0 (.A(a), .B(b), .X(x0), .XN(xn0));
  gird_xnx2_1 xnx1 (.A(n), .B(b), .X(x1), .XN(xn1));
  gird_mux2_1 mux0 (.A0(x0), .A1(xn0), .S(b), .Y(m0));
  gird_mux2_1 mux1 (.A0(x1), .A1(xn1), .S(a), .Y(m1));
endmodule
