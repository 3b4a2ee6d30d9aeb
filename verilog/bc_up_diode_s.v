// bc_up_diode_s ports
module bc_up_diode_s (PAD, VDD);
  inout PAD;
  inout VDD;
endmodule
