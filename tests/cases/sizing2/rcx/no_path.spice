* bc_pad_clamp by hand, the drain's wire cut off from PAD
.subckt bc_pad_clamp PAD TRIG VSS
X0 PAD__t0 TRIG VSS__t0 VSS__t1 sg13_lv_nmos w=10u l=0.13u
Rw0 PAD PAD__n0 10
Rw1 PAD__n1 PAD__t0 20
Rw2 VSS VSS__t0 1
Rw3 VSS VSS__t1 1
.ends bc_pad_clamp
