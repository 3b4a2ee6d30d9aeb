* bc_rx_pair sizing study, receiver edge on the pads
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc
.include saves.ctl

* drive a 0.6 V differential step with 20 ps edges at a 0.9 V common mode
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
xreceiver rxp rxn vdd 0 receiver
vdd vdd 0 {vsupply}
vpadp padp 0 pwl(0 0.6 1n 0.6 1.02n 1.2 4n 1.2 4.02n 0.6)
vpadn padn 0 pwl(0 1.2 1n 1.2 1.02n 0.6 4n 0.6 4.02n 1.2)

.control
set num_threads=1

* run 8 ns in at least 8000 steps
let steps = 8000
let tstop = 8n
let tstep = tstop/steps
tran $&tstep $&tstop 0 $&tstep
let end_time = time[length(time) - 1]
let trig_peak = vecmax(abs(v(trig)))
let local_p = abs(@n.xmacro.xpadp.xclamp.nsg13_lv_nmos[ids])
let local_peak = vecmax(local_p)
let at_local_peak = local_p ge local_peak
let trig_at_peak = vecmax(v(trig) * at_local_peak)
let pad_at_peak = vecmax(v(padp) * at_local_peak)
echo "figure end_time $&end_time"
echo "figure trig_peak $&trig_peak"
echo "figure local_peak $&local_peak"
echo "figure trig_at_peak $&trig_at_peak"
echo "figure pad_at_peak $&pad_at_peak"
.endc
.include clamps.ctl
.end
