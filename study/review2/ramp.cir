* bc_rx_pair clamp current on a 10 us supply ramp

.include corner.inc
.include pair.spice

* pull both pads up to VDD
* The dantennas are left out, because the stock model stalls this ramp where its reverse
* bias crosses three thermal voltages (78 mV at 25 C, 104 mV at 125 C). They leak below
* 1 nA at 1.32 V.
xpadp padp trig vdd 0 pad_devices
xpadn padn trig vdd 0 pad_devices
xrail vdd trig 0 rail_clamp
rpullp padp vdd 1k
rpulln padn vdd 1k
vdd vdd 0 pwl(0 0 10u 1.32)

.control
set num_threads=1
save all @n.xrail.xclamp.nsg13_lv_nmos[ids] @n.xpadp.xclamp.nsg13_lv_nmos[ids] @n.xpadn.xclamp.nsg13_lv_nmos[ids]

* run 12 us in at least 12000 steps and stop a stalled run at 18000
let steps = 12000
let tstop = 12u
let tstep = tstop/steps
stop after 18000
tran $&tstep $&tstop 0 $&tstep
let end_time = time[length(time) - 1]

* sum the channel currents
let rail = @n.xrail.xclamp.nsg13_lv_nmos[ids]
let local_p = @n.xpadp.xclamp.nsg13_lv_nmos[ids]
let local_n = @n.xpadn.xclamp.nsg13_lv_nmos[ids]
let total = rail + local_p + local_n
let rail_peak = vecmax(rail)
let local_peak = vecmax(local_p)
let total_peak = vecmax(total)
let trig_peak = vecmax(v(trig))
let pad_lag = vecmax(abs(v(vdd) - v(padp)))
* print the figures
echo "figure end_time $&end_time"
echo "figure rail_peak $&rail_peak"
echo "figure local_peak $&local_peak"
echo "figure total_peak $&total_peak"
echo "figure trig_peak $&trig_peak"
echo "figure pad_lag $&pad_lag"
.endc
.end
