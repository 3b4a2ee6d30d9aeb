* bc_rx_pair sizing study, PD zap on PADP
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

* ground VDD and let VSS float on its decoupling
vground vdd 0 0
cdecouple vss vdd {c_decouple}
rfloat vss vdd 1g

* zap padp from the HBM source, positive against VDD
chbm charge 0 100p ic=500
lhbm charge series 2.5u
rhbm series padp 1.5k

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
let protected_peak = vecmax(v(rxp))
let pad_peak = vecmax(abs(v(padp)))
let rail_excursion = vecmax(abs(v(vss)))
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
.endc
.include stress.ctl
.end
