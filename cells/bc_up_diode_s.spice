* bc_up_diode_s schematic
.subckt bc_up_diode_s PAD VDD TRIGB
XM1 PAD TRIGB VDD VDD sg13_lv_pmos w=5u l=0.18u ng=1
.ends bc_up_diode_s
