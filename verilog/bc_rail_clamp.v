// bc_rail_clamp ports
module bc_rail_clamp (VDD, TRIG, TRIGB, VSS);
  inout VDD;
  inout TRIG;
  inout TRIGB;
  inout VSS;
endmodule
