edge bench

* set the zap
.param vzap=500
.param rhbm=1.5k
.csparam source_floor={0.01 * vzap / rhbm}

* ground VSS and let VDD float on its decoupling
cdecouple vdd 0 100p
rfloat vdd 0 1g

* place the rail clamp
vrail rail_vss 0 0
xrail vdd trig trigb rail_vss bc_rail_clamp

* zap VDD from the HBM source
chbm charge 0 100p ic={vzap}
lhbm charge series 2.5u
rseries series vdd {rhbm}

.control
set num_threads=1
option method=gear

* run 100 ns in 10 ps steps and stop a stalled run at twice the steps
* The run ends at 100 ns rather than at the 2 us of a full discharge, because only the first
* crossing is measured, and one after 100 ns misses the 2 ns row just the same.
let steps = 10000
let stop_s = 100n
let tstep = stop_s / steps
stop after 20000
tran $&tstep $&stop_s 0 $&tstep uic
let stop_ns = 1e9 * stop_s
let end_ns = 1e9 * time[length(time) - 1]
let source_peak_a = vecmax(i(lhbm))
echo "stop_ns = $&stop_ns"
echo "end_ns = $&end_ns"
echo "source_peak_a = $&source_peak_a"

* find when the rail clamp first carries half the source current
* The currents are compared with their signs, so a swapped sense never counts as carrying.
* Points where the source carries under 1 % of its ideal peak are passed over, and a run that
* never gets there prints 1 s.
let carrying = (i(vrail) ge 0.5 * i(lhbm)) * (i(lhbm) gt source_floor)
let edge_s = vecmin(time + (1 - carrying))
echo "edge_s = $&edge_s"
.endc

.end
