// bc_down_diode_l ports
module bc_down_diode_l (PAD, VSS);
  inout PAD;
  inout VSS;
endmodule
