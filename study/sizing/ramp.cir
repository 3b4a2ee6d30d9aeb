* bc_rx_pair sizing study, clamp current on a supply ramp
.include corner.inc
.include candidate.inc
.include ramp.inc
.include macro.spice
.include saves.ctl

* ramp VDD from 0 to 1.32 V with the pads low or following VDD (ramp.inc)
* The dantennas are left out, because the stock model stalls a slow ramp where its reverse
* bias crosses three thermal voltages. They leak under 1 nA at 1.32 V (leak runs).
.subckt down_diode anode cathode
.ends down_diode
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 pwl(0 0 {ramp_time} 1.32)
.if (pads_follow == 1)
epadp padp 0 vdd 0 1
epadn padn 0 vdd 0 1
.else
vpadp padp 0 0
vpadn padn 0 0
.endif

.control
set num_threads=1

* run the ramp and 2 us after it in at least 12000 steps, and stop a stalled run at 24000
let steps = 12000
let tstop = ramp_stop
let tstep = tstop/steps
stop after 24000
tran $&tstep $&tstop 0 $&tstep
let end_time = time[length(time) - 1]
let trig_peak = vecmax(v(trig))
let trigb_dip = vecmax(v(vdd) - v(trigb))
echo "figure end_time $&end_time"
echo "figure trig_peak $&trig_peak"
echo "figure trigb_dip $&trigb_dip"
.endc
.include clamps.ctl
.end
