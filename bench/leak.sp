leak bench

* set the pad's high state to the supply
.csparam pad_high_v={vdd}

* supply VDD
vsupply vdd 0 {vdd}

* place the rail clamp
* TRIG and TRIGB are left to the cell.
vrail vdd rail_vdd 0
xrail rail_vdd trig trigb 0 bc_rail_clamp

* place the devices of PADP
* One meter feeds the VDD ports of both the up diode and the VDD-to-pad clamp.
vpadp padp 0 0
vpadp_vdd vdd padp_vdd 0
xpadp_clamp padp trig 0 bc_pad_clamp
xpadp_vdd_clamp padp_vdd trig padp 0 bc_vdd_pad_clamp
xpadp_up padp padp_vdd trigb bc_up_diode_x24
xpadp_down padp 0 bc_down_diode_s

* place the devices of PADN
vpadn padn 0 0
vpadn_vdd vdd padn_vdd 0
xpadn_clamp padn trig 0 bc_pad_clamp
xpadn_vdd_clamp padn_vdd trig padn 0 bc_vdd_pad_clamp
xpadn_up padn padn_vdd trigb bc_up_diode_x24
xpadn_down padn 0 bc_down_diode_s

* bias a lone replica of the rail clamp device
* It has a supply of its own, so it is not part of vdd_ua.
vreplica replica_drain 0 {vdd}
xreplica replica_drain 0 0 0 sg13_lv_nmos w=500u l=0.13u ng=50

.control
set num_threads=1

* solve with both pads at 0 V
op

* print the currents in uA
* vdd_ua holds every device on VDD. rail_vdd_ua holds bc_rail_clamp alone, padp_vdd_ua
* and padn_vdd_ua each pad's up diode and VDD-to-pad clamp, and replica_ua the lone device.
let vdd_ua = -1e6 * i(vsupply)
let rail_vdd_ua = 1e6 * i(vrail)
let padp_vdd_ua = 1e6 * i(vpadp_vdd)
let padn_vdd_ua = 1e6 * i(vpadn_vdd)
let replica_ua = -1e6 * i(vreplica)
let pad_low_na = 1e9 * i(vpadp)
print vdd_ua rail_vdd_ua padp_vdd_ua padn_vdd_ua replica_ua pad_low_na

* solve again with PADP at VDD and PADN at 0 V
* Both pad currents are printed as the current that the pad leaks, out of PADP at 0 V and
* into it at VDD.
alter vpadp dc=$&pad_high_v
op
let pad_high_na = -1e9 * i(vpadp)
print pad_high_na
.endc

.end
