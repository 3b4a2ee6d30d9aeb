* bc_rx_pair sizing study, pad capacitance as charge over a step
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc

* step PADP from 0 to 10 mV with the bias of the cap runs
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 {vsupply}
vpadp padp 0 pwl(0 0 1n 0 1.01n 10m)
vpadn padn 0 0.9

.control
set num_threads=1

* run 30 ns in at least 30000 steps
let steps = 30000
let tstop = 30n
let tstep = tstop/steps
tran $&tstep $&tstop 0 $&tstep
let end_time = time[length(time) - 1]

* divide the charge after the step by the step, less the DC current's share
let last = length(time) - 1
let charge = integ(-i(vpadp))
let before = vecmax(charge * (time le 1n))
let dc_current = -i(vpadp)[last]
let step_cap = (charge[last] - before - dc_current * (tstop - 1n)) / 10m
echo "figure end_time $&end_time"
echo "figure step_cap $&step_cap"
.endc
.end
