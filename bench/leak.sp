leak bench

* set the leakage bias
* The bias is a fixed 1.32 V rather than {vdd}, because the leakage rows hold at 1.32 V
* at every corner.
.param vleak=1.32

* supply VDD
vsupply vdd 0 {vleak}

* place the rail clamp
* TRIG and TRIGB are left to the cell.
vrail vdd rail_vdd 0
xrail rail_vdd trig trigb 0 bc_rail_clamp

* stand in for the pad devices of PADP
* Until the pad cells exist, each pad holds the drawn count of finger cells, 24 gated PMOS
* fingers of 5 um and one down diode.
vpadp padp 0 0
vpadp_up vdd padp_vdd 0
xpadp_up padp padp_vdd bc_up_diode_s m=24
xpadp_down padp 0 bc_down_diode_s

* stand in for the pad devices of PADN
vpadn padn 0 0
vpadn_up vdd padn_vdd 0
xpadn_up padn padn_vdd bc_up_diode_s m=24
xpadn_down padn 0 bc_down_diode_s

* bias a lone replica of the clamp device
* It has a supply of its own, so it is not part of vdd_ua.
vreplica replica_drain 0 {vleak}
xreplica replica_drain 0 0 0 sg13_lv_nmos w=500u l=0.13u ng=50

.control
set num_threads=1
op

* print the currents in uA
* vdd_ua holds bc_rail_clamp and the 48 bc_up_diode_s fingers of both pads. The local
* clamps and the VDD-to-pad clamps are not built yet, so no figure holds them.
* rail_vdd_ua holds bc_rail_clamp alone, padp_vdd_ua and padn_vdd_ua each pad's 24 fingers,
* and replica_ua the lone device.
let vdd_ua = -1e6 * i(vsupply)
let rail_vdd_ua = 1e6 * i(vrail)
let padp_vdd_ua = 1e6 * i(vpadp_up)
let padn_vdd_ua = 1e6 * i(vpadn_up)
let replica_ua = -1e6 * i(vreplica)
print vdd_ua rail_vdd_ua padp_vdd_ua padn_vdd_ua replica_ua
.endc

.end
