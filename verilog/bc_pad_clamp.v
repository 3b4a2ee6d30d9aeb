// bc_pad_clamp ports
module bc_pad_clamp (PAD, TRIG, VSS);
  inout PAD;
  inout TRIG;
  inout VSS;
endmodule
