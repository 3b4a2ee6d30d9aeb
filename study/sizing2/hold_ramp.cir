* bc_rx_pair second sizing study, supply current after a VDD ramp
.include corner.inc
.include candidate.inc
.include hold_ramp.inc
.include macro.spice
.include down.inc
.include saves.ctl

* ramp VDD from 0 V in ramp_time and hold it, with the pads low
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 pwl(0 0 {ramp_time} {vsupply_ramp})
vpadp padp 0 0
vpadn padn 0 0
.csparam hold_stop={ramp_time + 5u}

.control
set num_threads=1

* Use gear, because trapezoidal integration rings on the supply current from step to step
* once TRIG has settled, and the figures read the last point.
option method=gear

* run the ramp and 5 us after it in at least 15000 steps, and stop a stalled run at 30000
let steps = 15000
let tstop = hold_stop
let tstep = tstop/steps
stop after 30000
tran $&tstep $&tstop 0 $&tstep
let last = length(time) - 1
let end_time = time[last]
let supply_after = -i(vdd)[last]
let trig_after = v(trig)[last]
echo "figure end_time $&end_time"
echo "figure supply_after $&supply_after"
echo "figure trig_after $&trig_after"
.endc
.include clamps.ctl
.end
