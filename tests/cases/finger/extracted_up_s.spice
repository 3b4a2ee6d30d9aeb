* bc_up_diode_s, a test case in the form that Magic's extraction takes
.subckt bc_up_diode_s PAD VDD
X0 PAD VDD VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
Cw0 PAD VDD 1.5e-15
Cw1 VDD untied_substrate 6e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends bc_up_diode_s
