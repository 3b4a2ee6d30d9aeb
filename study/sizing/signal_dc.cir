* bc_rx_pair sizing study, local clamp current at the signal peak
.include corner.inc
.include candidate.inc
.include signal_dc.inc

* bias one local clamp at the gate and drain voltages of the signal run's peak
xclamp drain gate 0 0 sg13_lv_nmos w={local_w} l=0.13u ng={local_ng}
vdrain pad drain 0
vpad pad 0 {pad_at_peak}
vgate gate 0 {trig_at_peak}

.control
set num_threads=1
op
let local_dc = abs(i(vdrain))
echo "figure local_dc $&local_dc"
.endc
.end
