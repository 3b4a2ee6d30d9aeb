* bc_rx_pair sizing study, zap on VDD
.include corner.inc
.include candidate.inc
.include decouple.inc
.include macro.spice
.include down.inc
.include options.ctl
.include saves.ctl

* place the macro and the receiver
xmacro padp padn rxp rxn vdd vss trig trigb rx_pair
xreceiver rxp rxn vdd vss receiver

* ground VSS and let VDD float on its decoupling
vground vss 0 0
cdecouple vdd vss {c_decouple}
rfloat vdd vss 1g

* zap vdd from the HBM source, VDD positive against VSS
chbm charge 0 100p ic=500
lhbm charge series 2.5u
rhbm series vdd 1.5k

.control
set num_threads=1

* run 2 us in the variant's steps and stop a stalled run at its point limit
let steps = zap_steps
let tstop = 2u
let tstep = tstop/steps
stop after $&zap_limit
tran $&tstep $&tstop 0 $&tstep uic
let end_time = time[length(time) - 1]

* find the peaks
let protected_peak = vecmax(v(vdd))
let pad_peak = vecmax(abs(v(padp)))
let rail_excursion = vecmax(abs(v(vdd)))
let source_peak = vecmax(abs(i(lhbm)))
let trig_peak = vecmax(v(trig))
echo "figure end_time $&end_time"
echo "figure protected_peak $&protected_peak"
echo "figure pad_peak $&pad_peak"
echo "figure rail_excursion $&rail_excursion"
echo "figure source_peak $&source_peak"
echo "figure trig_peak $&trig_peak"
let gate_vss_peak = vecmax(abs(v(rxp) - v(vss)))
echo "figure gate_vss_peak $&gate_vss_peak"

* find when the rail clamp first carries half the source current
* Points where the source carries under 1 % of its ideal peak are passed over, and a run
* that never gets there prints 1 s, which fails.
let source = abs(i(lhbm))
let rail = abs(v.xmacro.xrail.vdrain#branch)
let carrying = (rail ge 0.5 * source) * (source gt 3.33m)
let edge_time = vecmin(time + (1 - carrying))
echo "figure edge_time $&edge_time"
.endc
.include stress.ctl
.end
