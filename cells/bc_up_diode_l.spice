* bc_up_diode_l schematic
.subckt bc_up_diode_l PAD VDD TRIGB
XM1 PAD TRIGB VDD VDD sg13_lv_pmos w=10u l=0.18u ng=1
.ends bc_up_diode_l
