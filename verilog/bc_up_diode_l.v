// bc_up_diode_l ports
module bc_up_diode_l (PAD, VDD, TRIGB);
  inout PAD;
  inout VDD;
  inout TRIGB;
endmodule
