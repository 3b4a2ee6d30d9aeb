* bc_pad_clamp by hand, two drains and two sources, each on its own resistor
.subckt bc_pad_clamp PAD TRIG VSS
X0 PAD__t0 TRIG VSS__t0 VSS__t2 sg13_lv_nmos w=10u l=0.13u
X1 VSS__t1 TRIG PAD__t1 VSS__t2 sg13_lv_nmos w=10u l=0.13u
Rw0 PAD PAD__t0 10
Rw1 PAD PAD__t1 40
Rw2 VSS VSS__t0 60
Rw3 VSS VSS__t1 30
Rw4 VSS VSS__t2 7
.ends bc_pad_clamp
