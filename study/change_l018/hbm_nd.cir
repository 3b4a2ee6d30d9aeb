* bc_rx_pair ND zap on PADP
.include corner.inc
.include pair.spice
.include down.inc

* ground VDD and let VSS float on its decoupling
xpadp padp trig vdd vss pad_devices
xpadn padn trig vdd vss pad_devices
xdownp vss padp down_diode
xdownn vss padn down_diode
xrail vdd trig vss rail_clamp
vground vdd 0 0
cdecouple vss vdd 100p
rfloat vss vdd 1g

* zap PADP negative from the HBM source
chbm charge 0 100p ic=-500
lhbm charge series 2.5u
rhbm series padp 1.5k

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
let pad_peak = vecmax(-v(padp))
let vss_peak = vecmax(-v(vss))
let rail_vds = vecmax(v(vdd) - v(vss))
let up_current = vecmax(abs(v.xpadp.vup#branch))
let clamp_current = vecmax(abs(v.xpadp.vclamp#branch))
let rail_current = vecmax(abs(v.xrail.vdrain#branch))
let source_peak = vecmax(abs(i(lhbm)))

* print the figures
echo "figure end_time $&end_time"
echo "figure pad_peak $&pad_peak"
echo "figure vss_peak $&vss_peak"
echo "figure rail_vds $&rail_vds"
echo "figure up_current $&up_current"
echo "figure clamp_current $&clamp_current"
echo "figure rail_current $&rail_current"
echo "figure source_peak $&source_peak"
.endc
.end
