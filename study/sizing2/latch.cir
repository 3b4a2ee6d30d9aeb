* bc_rx_pair second sizing study, trigger release with VDD held
.include corner.inc
.include candidate.inc
.include latch.inc
.include macro.spice
.include down.inc
.include saves.ctl

* hold VDD at vhold with the pads low
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 {vhold}
vpadp padp 0 0
vpadn padn 0 0

* Start TRIG at VDD. The initial operating point is solved with TRIG forced there, so every
* other node starts at its DC value for that TRIG, and TRIG is let go at the first step.
.ic v(trig)={vhold}

.control
set num_threads=1

* Use gear, because trapezoidal integration rings on the supply current from step to step
* once TRIG has settled, and the figures read the last point.
option method=gear

* run 20 us in at least 20000 steps, and stop a stalled run at 40000
let steps = 20000
let tstop = 20u
let tstep = tstop/steps
stop after 40000
tran $&tstep $&tstop 0 $&tstep
let last = length(time) - 1
let end_time = time[last]
let trig_end = v(trig)[last]
let supply_end = -i(vdd)[last]

* take the first time TRIG is below 0.43 V, or 1 s where it never is
let below = v(trig) lt 0.43
let release_time = vecmin(time * below + (1 - below))
echo "figure end_time $&end_time"
echo "figure trig_end $&trig_end"
echo "figure supply_end $&supply_end"
echo "figure release_time $&release_time"
.endc
.end
