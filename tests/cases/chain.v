module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  lode_inv_1 u1 (.A(in), .Y(n1));
  lode_buf_2 u2 (.A(n1), .X(n2));
  lode_inv_4 u3 (.A(n2), .Y(n3));
  lode_buf_1 u4 (.A(n3), .X(out));
endmodule
