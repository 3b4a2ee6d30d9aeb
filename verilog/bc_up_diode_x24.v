// bc_up_diode_x24 ports
module bc_up_diode_x24 (PAD, VDD, TRIGB);
  inout PAD;
  inout VDD;
  inout TRIGB;
endmodule
