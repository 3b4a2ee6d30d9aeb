* bc_up_diode_x24 schematic
.subckt bc_up_diode_x24 PAD VDD TRIGB
XM1 PAD TRIGB VDD VDD sg13_lv_pmos w=120u l=0.18u ng=24
.ends bc_up_diode_x24
