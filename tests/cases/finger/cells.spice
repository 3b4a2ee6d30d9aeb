* finger cells, schematic netlists
* bc_down_diode_s
.subckt bc_down_diode_s PAD VSS
XD1 VSS PAD dantenna w=2u l=2u
.ends bc_down_diode_s

* bc_down_diode_l
.subckt bc_down_diode_l PAD VSS
XD1 VSS PAD dantenna w=2u l=8u
.ends bc_down_diode_l

* bc_up_diode_s
.subckt bc_up_diode_s PAD VDD
XM1 PAD VDD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
.ends bc_up_diode_s

* bc_up_diode_l
.subckt bc_up_diode_l PAD VDD
XM1 PAD VDD VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
.ends bc_up_diode_l
