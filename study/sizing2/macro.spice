* bc_rx_pair second sizing study netlist

* One column of the macro: a pad's devices with the in-cell resistance of each port, the
* floorplan's lumped straps up to the ring's vdd and vss rails, and the PAD route to the
* receiver at the core edge. Sizes, junction geometry, wiring and in-cell resistances are
* parameters of each candidate (candidate.inc). The junction model set adds its own lines
* (pad_junctions.inc, rail_junctions.inc), and the hold stage is hold.inc.
.subckt pad_column PAD RX VDD VSS TRIG TRIGB

* reach the cells from the bond pad and the rails
rpad PAD pad_bus {r_pad}
rvdd VDD vdd_bus {r_vdd}
rvss VSS vss_bus {r_vss}

* place the local clamp behind the resistance of its drain, source and bulk ports
rlocal_d pad_bus local_d {r_local_drain}
rlocal_s vss_bus local_s {r_local_source}
rlocal_b vss_bus local_b {r_local_bulk}
vclamp local_d clamp_drain 0
xclamp clamp_drain TRIG local_s local_b sg13_lv_nmos w={local_w} l=0.13u ng={local_ng}
+ ad={local_ad} pd={local_pd} as={local_as} ps={local_ps}

* place the VDD-to-pad clamp
rvdp_d vdd_bus vdp_d {r_vdp_drain}
rvdp_s pad_bus vdp_s {r_vdp_source}
rvdp_b vss_bus vdp_b {r_vdp_bulk}
vvdp vdp_d vdp_drain 0
xvdp vdp_drain TRIG vdp_s vdp_b sg13_lv_nmos w={vdp_w} l=0.13u ng={vdp_ng}
+ ad={vdp_ad} pd={vdp_pd} as={vdp_as} ps={vdp_ps}

* place the gated PMOS of the pad-to-VDD diode, its gate on TRIGB
rup_d pad_bus up_d {r_up_drain}
rup_s vdd_bus up_s {r_up_source}
rup_b vdd_bus up_b {r_up_bulk}
vup up_d up_drain 0
xup up_drain TRIGB up_s up_b sg13_lv_pmos w={up_w} l={up_l} ng={up_ng}
+ ad={up_ad} pd={up_pd} as={up_as} ps={up_ps}

* place the down diode (down.inc) and any dedicated diode stripes (stripes.inc)
xdown vss_bus pad_bus down_diode
.include stripes.inc

* add the junctions of the second model set, or nothing in the first
.include pad_junctions.inc

* route PAD to the core edge
rroute pad_bus RX {r_route}
croute_near pad_bus VSS {c_route / 2}
croute_far RX VSS {c_route / 2}
.ends pad_column

* Half of the rail clamp sits in each column under the rails, and the halves are strapped, so
* the study lumps them into one device with one strap resistance to each rail.
.subckt rail_clamp VDD VSS TRIG TRIGB
rvdd VDD vdd_dev {r_rail}
rvss VSS vss_dev {r_rail}

* place the clamp behind the resistance of its ports, and its trigger
rrail_d vdd_dev rail_d {r_rail_drain}
rrail_s vss_dev rail_s {r_rail_source}
rrail_b vss_dev rail_b {r_rail_bulk}
vdrain rail_d drain 0
xclamp drain TRIG rail_s rail_b sg13_lv_nmos w={rail_w} l=0.13u ng={rail_ng}
+ ad={rail_ad} pd={rail_pd} as={rail_as} ps={rail_ps}
xcap vdd_dev TRIG cap_cmim w={cap_side} l={cap_side}
xres TRIG vss_dev vss_dev rppd w=0.5u l={res_l}

* place the TRIGB inverter
xinvp TRIGB TRIG vdd_dev vdd_dev sg13_lv_pmos w=10u l=0.13u ng=1
xinvn TRIGB TRIG vss_dev vss_dev sg13_lv_nmos w=10u l=0.13u ng=1

* add the hold stage (hold.inc) and the junctions of the second model set
.include hold.inc
.include rail_junctions.inc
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
