// bc_guard_ring ports
module bc_guard_ring (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
