// no instance of gird_inv_2, a row cell of the library
module gird_sampler (a, y);
  input a;
  output y;
  assign y = a;
endmodule
