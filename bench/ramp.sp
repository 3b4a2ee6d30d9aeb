ramp bench

* set the supply ramp
* The ramp ends at 1.32 V rather than {vdd}, because the ramp rows hold at the maximum
* operating voltage at every corner.
.param vramp=1.32
.param ramp_time=10u
.csparam ramp_stop={ramp_time + 2u}
.csparam ramp_slope={vramp / ramp_time}

* ramp VDD with the pads at 0 V
* No pad clamp exists yet, so the pads carry nothing and are not placed.
vsupply vdd 0 pwl(0 0 {ramp_time} {vramp})

* place the rail clamp
vrail vdd rail_vdd 0
xrail rail_vdd trig trigb 0 bc_rail_clamp

* copy the clamp channel
* Devices inside the cell are renumbered in an extracted netlist, so the channel current is
* taken from a replica of the clamp device. Its gate follows TRIG through a unity VCVS, so it
* never loads TRIG, and its model's channel current leaves out the drain junction's charging
* current. Each clamp on TRIG gets a replica, and clamp_ua is the peak of their sum.
etrig replica_gate 0 trig 0 1
xreplica vdd replica_gate 0 0 sg13_lv_nmos w=500u l=0.13u ng=50

.control
set num_threads=1
save all @n.xreplica.nsg13_lv_nmos[ids]

* run the 10 us ramp and 2 us after it in 12000 steps
let steps = 12000
let tstep = ramp_stop / steps
stop after 24000
tran $&tstep $&ramp_stop 0 $&tstep
let stop_us = 1e6 * ramp_stop
let end_us = 1e6 * time[length(time) - 1]
let slope_v_per_us = 1e-6 * ramp_slope
let clamp_ua = 1e6 * vecmax(@n.xreplica.nsg13_lv_nmos[ids])
let rail_vdd_ua = 1e6 * vecmax(i(vrail))
let trig_peak_v = vecmax(v(trig))
echo "stop_us = $&stop_us"
echo "end_us = $&end_us"
echo "slope_v_per_us = $&slope_v_per_us"
echo "clamp_ua = $&clamp_ua"
echo "rail_vdd_ua = $&rail_vdd_ua"
echo "trig_peak_v = $&trig_peak_v"

* run the 1 us ramp the same way
* Reset drops the saved vectors, and a vector missing from this run would be read from the
* last one, so the channel current is saved again.
alterparam ramp_time=1u
reset
save all @n.xreplica.nsg13_lv_nmos[ids]
let tstep = ramp_stop / steps
stop after 24000
tran $&tstep $&ramp_stop 0 $&tstep
let fast_stop_us = 1e6 * ramp_stop
let fast_end_us = 1e6 * time[length(time) - 1]
let fast_clamp_ua = 1e6 * vecmax(@n.xreplica.nsg13_lv_nmos[ids])
let fast_rail_vdd_ua = 1e6 * vecmax(i(vrail))
let fast_trig_peak_v = vecmax(v(trig))
echo "fast_stop_us = $&fast_stop_us"
echo "fast_end_us = $&fast_end_us"
echo "fast_clamp_ua = $&fast_clamp_ua"
echo "fast_rail_vdd_ua = $&fast_rail_vdd_ua"
echo "fast_trig_peak_v = $&fast_trig_peak_v"
.endc

.end
