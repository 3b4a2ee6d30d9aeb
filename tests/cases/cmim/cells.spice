* bc_test_cap_cmim as Magic extracts it
.subckt bc_test_cap_cmim PLUS MINUS
X0 PLUS MINUS cap_cmim l=36.5u w=36.5u
Cw0 MINUS PLUS 3e-15
Cw1 MINUS untied_substrate 1.5e-14
Cw2 PLUS untied_substrate 5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends bc_test_cap_cmim
