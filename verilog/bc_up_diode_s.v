// bc_up_diode_s ports
module bc_up_diode_s (PAD, VDD, TRIGB);
  inout PAD;
  inout VDD;
  inout TRIGB;
endmodule
