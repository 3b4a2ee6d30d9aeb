* bc_rx_pair sizing study netlist

* One column of the macro: a pad's devices beside its bond pad, lumped straps up to the
* ring's vdd and vss rails, and the PAD route to the receiver at the core edge. The sizes,
* the wiring and the PMOS gate are parameters of each candidate (candidate.inc).
.subckt pad_column PAD RX VDD VSS TRIG TRIGB

* reach the devices from the bond pad and the rails
rpad PAD pad_dev {r_pad}
rvdd VDD vdd_dev {r_vdd}
rvss VSS vss_dev {r_vss}

* place the local clamp
vclamp pad_dev clamp_drain 0
xclamp clamp_drain TRIG vss_dev vss_dev sg13_lv_nmos w={local_w} l=0.13u ng={local_ng}

* place the VDD-to-pad clamp, which the v2 candidates leave out
.if (vdp_on == 1)
vvdp vdd_dev vdp_drain 0
xvdp vdp_drain TRIG pad_dev vss_dev sg13_lv_nmos w={vdp_w} l=0.13u ng={vdp_ng}
.endif

* place the gated PMOS of the pad-to-VDD diode
vup pad_dev up_drain 0
xup up_drain up_gate vdd_dev vdd_dev sg13_lv_pmos w={up_w} l={up_l} ng={up_ng} m={up_m}
* tie its gate to TRIGB, or to VDD as in the v2 candidates
.if (up_on_trigb == 1)
vgate up_gate TRIGB 0
.else
vgate up_gate vdd_dev 0
.endif

* place the down diode (down.inc)
xdown vss_dev pad_dev down_diode

* route PAD to the core edge
rroute pad_dev RX {r_route}
croute_near pad_dev VSS {c_route / 2}
croute_far RX VSS {c_route / 2}
.ends pad_column

* Half of the rail clamp sits in each column under the rails, and the halves are strapped, so
* the study lumps them into one device with one strap resistance to each rail.
.subckt rail_clamp VDD VSS TRIG TRIGB
rvdd VDD vdd_dev {r_rail}
rvss VSS vss_dev {r_rail}

* place the clamp and its trigger
vdrain vdd_dev drain 0
xclamp drain TRIG vss_dev vss_dev sg13_lv_nmos w={rail_w} l=0.13u ng={rail_ng}
xcap vdd_dev TRIG cap_cmim w={cap_side} l={cap_side}
xres TRIG vss_dev vss_dev rppd w=0.5u l={res_l}

* place the TRIGB inverter
xinvp TRIGB TRIG vdd_dev vdd_dev sg13_lv_pmos w=10u l=0.13u ng=1
xinvn TRIGB TRIG vss_dev vss_dev sg13_lv_nmos w=10u l=0.13u ng=1
.ends rail_clamp

* The receiver is an sg13_lv_nmos input pair, W 20 um and L 0.13 um each, with 2 kOhm loads
* to VDD and a W 10 um tail whose gate sits on VDD. Its gates are the protected nodes.
.subckt receiver INP INN VDD VSS
rloadp VDD outn 2k
rloadn VDD outp 2k
xinp outn INP tail VSS sg13_lv_nmos w=20u l=0.13u ng=2
xinn outp INN tail VSS sg13_lv_nmos w=20u l=0.13u ng=2
xtail tail VDD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
.ends receiver

* join the pair
.subckt rx_pair PADP PADN RXP RXN VDD VSS TRIG TRIGB
xpadp PADP RXP VDD VSS TRIG TRIGB pad_column
xpadn PADN RXN VDD VSS TRIG TRIGB pad_column
xrail VDD VSS TRIG TRIGB rail_clamp
.ends rx_pair
