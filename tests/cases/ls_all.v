// Every level shifter and the isolation cell beside a core cell, for Icarus Verilog with views/verilog/lode.v
// and views/verilog/lode_ls.v (tests/test_ls_verilog.py): a (core) -> up-shifters, ah (3.3 V) ->
// down-shifters, lode_buf_1(a) -> iso A, en -> iso ISO.
module ls_all (
  input a,
  input ah,
  input en,
  output x_up1,
  output x_up2,
  output x_dn1,
  output x_dn2,
  output x_iso
`ifdef USE_POWER_PINS
  , inout VDD,
  inout VDDH,
  inout VSS
`endif
);
  wire ab;
`ifdef USE_POWER_PINS
  lode_buf_1 u_buf (.A(a), .X(ab), .VDD(VDD), .VSS(VSS));
  lode_lsup_1 u_up1 (.A(a), .X(x_up1), .VDD(VDD), .VDDH(VDDH), .VSS(VSS));
  lode_lsup_2 u_up2 (.A(a), .X(x_up2), .VDD(VDD), .VDDH(VDDH), .VSS(VSS));
  lode_lsdn_1 u_dn1 (.A(ah), .X(x_dn1), .VDD(VDD), .VSS(VSS));
  lode_lsdn_2 u_dn2 (.A(ah), .X(x_dn2), .VDD(VDD), .VSS(VSS));
  lode_iso u_iso (.A(ab), .ISO(en), .X(x_iso), .VDD(VDD), .VSS(VSS));
`else
  lode_buf_1 u_buf (.A(a), .X(ab));
  lode_lsup_1 u_up1 (.A(a), .X(x_up1));
  lode_lsup_2 u_up2 (.A(a), .X(x_up2));
  lode_lsdn_1 u_dn1 (.A(ah), .X(x_dn1));
  lode_lsdn_2 u_dn2 (.A(ah), .X(x_dn2));
  lode_iso u_iso (.A(ab), .ISO(en), .X(x_iso));
`endif
endmodule
