module stub_inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module stub_settled (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module stub_unsettled (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module stub_stuck (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
