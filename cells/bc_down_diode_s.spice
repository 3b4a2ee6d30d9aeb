* bc_down_diode_s schematic
.subckt bc_down_diode_s PAD VSS
XD1 VSS PAD dantenna w=2u l=2u
.ends bc_down_diode_s
