// bc_test_cap_cmim ports
module bc_test_cap_cmim (PLUS, MINUS);
  inout PLUS;
  inout MINUS;
endmodule
