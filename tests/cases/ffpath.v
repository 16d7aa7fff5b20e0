module ffpath (clk, d, q);
  input clk, d;
  output q;
  lode_dff_lctnut u1 (.D(d), .CLK(clk), .Q(q));
endmodule
