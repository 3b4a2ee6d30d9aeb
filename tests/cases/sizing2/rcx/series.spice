* bc_pad_clamp by hand, every path two resistors in series
.subckt bc_pad_clamp PAD TRIG VSS
X0 PAD__t0 TRIG VSS__t0 VSS__t1 sg13_lv_nmos w=10u l=0.13u
Rw0 PAD PAD__n0 10
Rw1 PAD__n0 PAD__t0 20
Rw2 VSS VSS__n0 1
Rw3 VSS__n0 VSS__t0 2
Rw4 VSS VSS__n1 100
Rw5 VSS__n1 VSS__t1 0.5k
Cw0 PAD__t0 VSS 1e-15
.ends bc_pad_clamp
