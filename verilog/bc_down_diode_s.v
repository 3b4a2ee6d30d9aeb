// bc_down_diode_s ports
module bc_down_diode_s (PAD, VSS);
  inout PAD;
  inout VSS;
endmodule
