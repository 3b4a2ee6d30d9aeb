* bc_rx_pair PS zap on PADP
.include corner.inc
.include pair.spice
.include down.inc

* ground VSS and let VDD float on its decoupling
xpadp padp trig vdd 0 pad_devices
xpadn padn trig vdd 0 pad_devices
xdownp 0 padp down_diode
xdownn 0 padn down_diode
xrail vdd trig 0 rail_clamp
cdecouple vdd 0 100p
rfloat vdd 0 1g

* zap PADP from the HBM source
chbm charge 0 100p ic=500
lhbm charge series 2.5u
rhbm series padp 1.5k

.control
set num_threads=1
save all @n.xpadp.xup.nsg13_lv_pmos[ids]

* run 2 us in at least 20000 steps and stop a stalled run at 30000
let steps = 20000
let tstop = 2u
let tstep = tstop/steps
stop after 30000
tran $&tstep $&tstop 0 $&tstep uic
let end_time = time[length(time) - 1]

* find the peaks
let pad_peak = vecmax(v(padp))
let at_pad_peak = v(padp) ge pad_peak
let pad_peak_time = vecmax(time * at_pad_peak)
let vdd_peak = vecmax(v(vdd))
let vdd_end = v(vdd)[length(time) - 1]
let vdd_at_pad_peak = vecmax(v(vdd) * at_pad_peak)
let up_vsd = vecmax(v(padp) - v(vdd))
let padn_vds = vecmax(v(vdd) - v(padn))
let up_current = vecmax(abs(v.xpadp.vup#branch))
let up_channel = vecmax(abs(@n.xpadp.xup.nsg13_lv_pmos[ids]))
let up_channel_at_peak = vecmax(abs(@n.xpadp.xup.nsg13_lv_pmos[ids]) * at_pad_peak)
let clamp_current = vecmax(abs(v.xpadp.vclamp#branch))
let clamp_current_at_peak = vecmax(abs(v.xpadp.vclamp#branch) * at_pad_peak)
let rail_current = vecmax(abs(v.xrail.vdrain#branch))
let source_peak = vecmax(abs(i(lhbm)))

* print the figures
echo "figure end_time $&end_time"
echo "figure pad_peak $&pad_peak"
echo "figure pad_peak_time $&pad_peak_time"
echo "figure vdd_peak $&vdd_peak"
echo "figure vdd_end $&vdd_end"
echo "figure vdd_at_pad_peak $&vdd_at_pad_peak"
echo "figure up_vsd $&up_vsd"
echo "figure padn_vds $&padn_vds"
echo "figure up_current $&up_current"
echo "figure up_channel $&up_channel"
echo "figure up_channel_at_peak $&up_channel_at_peak"
echo "figure clamp_current $&clamp_current"
echo "figure clamp_current_at_peak $&clamp_current_at_peak"
echo "figure rail_current $&rail_current"
echo "figure source_peak $&source_peak"
.endc
.end
