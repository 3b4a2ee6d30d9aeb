// bc_test_rppd ports
module bc_test_rppd (A, B, VSS);
  inout A;
  inout B;
  inout VSS;
endmodule
