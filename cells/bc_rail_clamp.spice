* bc_rail_clamp schematic
.subckt bc_rail_clamp VDD TRIG TRIGB VSS

* left half: clamp fingers, trigger capacitor and trigger resistor
XM1 VDD TRIG VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25
XC1 TRIG VDD cap_cmim w=36.5u l=36.5u
XR1 TRIG r1 VSS rppd w=0.5u l=31.97u
XR2 r1 r2 VSS rppd w=0.5u l=31.97u
XR3 r2 r3 VSS rppd w=0.5u l=31.97u
XR4 r3 r4 VSS rppd w=0.5u l=31.97u
XR5 r4 r5 VSS rppd w=0.5u l=31.97u
XR6 r5 r6 VSS rppd w=0.5u l=31.97u
XR7 r6 r7 VSS rppd w=0.5u l=31.97u
XR8 r7 r8 VSS rppd w=0.5u l=31.97u
XR9 r8 r9 VSS rppd w=0.5u l=31.97u
XR10 r9 VSS VSS rppd w=0.5u l=31.97u

* right half: clamp fingers, trigger capacitor and the TRIGB inverter
XM2 VDD TRIG VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25
XC2 TRIG VDD cap_cmim w=36.5u l=36.5u
XM3 TRIGB TRIG VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
XM4 TRIGB TRIG VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
.ends bc_rail_clamp
