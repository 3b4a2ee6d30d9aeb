* bc_rx_pair second sizing study netlist, extracted cells

* One column of the macro as macro.spice has it, with the drawn cells extracted by Magic in place
* of the schematic devices and their in-cell port resistors. The run folder holds each cell's
* extracted netlist. Only the floorplan's wiring and route come from candidate.inc.
.include bc_pad_clamp.spice
.include bc_vdd_pad_clamp.spice
.include bc_up_diode_x24.spice
.include bc_down_diode_s.spice
.include bc_rail_clamp.spice

* The drawn cells carry the kit's own junctions and no diode stripes, so the second model set's
* junction files and stripes.inc are not included. Run this column in the first set only.
.subckt pad_column PAD RX VDD VSS TRIG TRIGB

* reach the cells from the bond pad and the rails
rpad PAD pad_bus {r_pad}
rvdd VDD vdd_bus {r_vdd}
rvss VSS vss_bus {r_vss}

* place the local clamp, its PAD port probed
vclamp pad_bus local_pad 0
xclamp local_pad TRIG vss_bus bc_pad_clamp

* place the VDD-to-pad clamp, its VDD port probed
vvdp vdd_bus vdp_vdd 0
xvdp vdp_vdd TRIG pad_bus vss_bus bc_vdd_pad_clamp

* place the gated PMOS, its gate on TRIGB and its PAD port probed
vup pad_bus up_pad 0
xup up_pad vdd_bus TRIGB bc_up_diode_x24

* place the down diode
xdown pad_bus vss_bus bc_down_diode_s

* route PAD to the core edge
rroute pad_bus RX {r_route}
croute_near pad_bus VSS {c_route / 2}
croute_far RX VSS {c_route / 2}
.ends pad_column

* Half of the rail clamp sits in each column under the rails, and the halves are strapped, so
* the study lumps them into one cell with one strap resistance to each rail.
.subckt rail_clamp VDD VSS TRIG TRIGB
rvdd VDD vdd_dev {r_rail}
rvss VSS vss_dev {r_rail}

* Probe the cell's VDD port. Note that it reads the trigger capacitor's and the inverter's
* current too, beside the clamp's drains, because the cell has them all on one VDD.
vdrain vdd_dev clamp_vdd 0
xclamp clamp_vdd TRIG TRIGB vss_dev bc_rail_clamp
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
