* bc_down_diode_l schematic
.subckt bc_down_diode_l PAD VSS
XD1 VSS PAD dantenna w=2u l=8u
.ends bc_down_diode_l
