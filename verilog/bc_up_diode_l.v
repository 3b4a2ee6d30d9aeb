// bc_up_diode_l ports
module bc_up_diode_l (PAD, VDD);
  inout PAD;
  inout VDD;
endmodule
