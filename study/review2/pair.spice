* bc_rx_pair study netlist

* place one pad's MOS devices
* The dantenna is placed by each deck, because the ramp deck must leave it out.
.subckt pad_devices PAD TRIG VDD VSS
vclamp PAD clamp_drain 0
xclamp clamp_drain TRIG VSS VSS sg13_lv_nmos w=50u l=0.13u ng=5
vup PAD up_drain 0
xup up_drain VDD VDD VDD sg13_lv_pmos w=10u l={up_length} ng=1 m=12
.ends pad_devices

* place the shared rail clamp
.subckt rail_clamp VDD TRIG VSS
vdrain VDD drain 0
xclamp drain TRIG VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50
xcap VDD TRIG cap_cmim w=51.6u l=51.6u
xres TRIG VSS VSS rppd w=0.5u l=319.7u
.ends rail_clamp
