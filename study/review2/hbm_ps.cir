* bc_rx_pair PS zap on PADP
.include corner.inc
.include pair.spice

* place the macro with VDD unpowered
xpadp padp trig vdd 0 pad_devices
xpadn padn trig vdd 0 pad_devices
xdownp 0 padp dantenna w=2u l=2u
xdownn 0 padn dantenna w=2u l=2u
xrail vdd trig 0 rail_clamp
cdecouple vdd 0 100p

* zap PADP from the HBM source
chbm charge 0 100p ic=500
lhbm charge series 2.5u
rhbm series padp 1.5k

* check the same source into a short
cshort short_charge 0 100p ic=500
lshort short_charge short_series 2.5u
rshort short_series 0 1.5k

.control
set num_threads=1

* run 2 us in at least 20000 steps and stop a stalled run at 30000
let steps = 20000
let tstop = 2u
let tstep = tstop/steps
stop after 30000
tran $&tstep $&tstop 0 $&tstep uic
let end_time = time[length(time) - 1]

* find the peaks
let pad_peak = vecmax(abs(v(padp)))
let padn_peak = vecmax(abs(v(padn)))
let vdd_peak = vecmax(abs(v(vdd)))
let at_vdd_peak = v(vdd) ge vecmax(v(vdd))
let vdd_peak_time = vecmax(time * at_vdd_peak)
let at_pad_peak = v(padp) ge vecmax(v(padp))
let vdd_at_pad_peak = vecmax(v(vdd) * at_pad_peak)
let vdd_end = v(vdd)[length(time) - 1]
let trig_peak = vecmax(v(trig))
let up_p_vds = vecmax(abs(v(padp) - v(vdd)))
let up_n_vds = vecmax(abs(v(padn) - v(vdd)))
let clamp_p_current = vecmax(abs(v.xpadp.vclamp#branch))
let up_p_current = vecmax(abs(v.xpadp.vup#branch))
let rail_current = vecmax(abs(v.xrail.vdrain#branch))
let short_peak = vecmax(i(lshort))
let short_10 = 0.1 * short_peak
let short_90 = 0.9 * short_peak
meas tran short_t10 when i(lshort)=$&short_10 rise=1
meas tran short_t90 when i(lshort)=$&short_90 rise=1
let short_rise = short_t90 - short_t10

* print the figures
echo "figure end_time $&end_time"
echo "figure pad_peak $&pad_peak"
echo "figure padn_peak $&padn_peak"
echo "figure vdd_peak $&vdd_peak"
echo "figure vdd_peak_time $&vdd_peak_time"
echo "figure vdd_at_pad_peak $&vdd_at_pad_peak"
echo "figure vdd_end $&vdd_end"
echo "figure trig_peak $&trig_peak"
echo "figure up_p_vds $&up_p_vds"
echo "figure up_n_vds $&up_n_vds"
echo "figure clamp_p_current $&clamp_p_current"
echo "figure up_p_current $&up_p_current"
echo "figure rail_current $&rail_current"
echo "figure short_peak $&short_peak"
echo "figure short_rise $&short_rise"
.endc
.end
