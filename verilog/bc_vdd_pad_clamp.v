// bc_vdd_pad_clamp ports
module bc_vdd_pad_clamp (VDD, TRIG, PAD, VSS);
  inout VDD;
  inout TRIG;
  inout PAD;
  inout VSS;
endmodule
