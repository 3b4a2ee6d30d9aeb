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

* bc_pad_clamp, with the drain and source that the kit computes for w=50u ng=5
.subckt bc_pad_clamp PAD TRIG VSS
XM1 PAD TRIG VSS VSS sg13_lv_nmos w=50u l=0.13u ng=5 ad=11p pd=62.2u as=11p ps=62.2u
.ends bc_pad_clamp

* bc_vdd_pad_clamp, with the drain and source that the kit computes for w=30u ng=3
.subckt bc_vdd_pad_clamp VDD TRIG PAD VSS
XM1 VDD TRIG PAD VSS sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p pd=41.44u as=7.2p ps=41.44u
.ends bc_vdd_pad_clamp

* bc_up_diode_x24, with the shared drains that the kit computes for w=120u ng=24
.subckt bc_up_diode_x24 PAD VDD TRIGB
XM1 PAD TRIGB VDD VDD sg13_lv_pmos w=120u l=0.18u ng=24 ad=22.8p pd=129.12u as=24.3p ps=139.72u
.ends bc_up_diode_x24
