module ls_pair (a, en, y);
  input a, en; output y;
  wire h, l;
  lode_lsup_1 u_up (.A(a), .X(h));
  lode_lsdn_1 u_dn (.A(h), .X(l));
  lode_iso u_iso (.A(l), .ISO(en), .X(y));
endmodule
