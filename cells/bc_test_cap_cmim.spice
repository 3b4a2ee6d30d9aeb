* bc_test_cap_cmim schematic
.subckt bc_test_cap_cmim PLUS MINUS
XC1 PLUS MINUS cap_cmim w=36.5u l=36.5u
.ends bc_test_cap_cmim
