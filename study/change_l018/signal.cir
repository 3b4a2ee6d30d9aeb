* bc_rx_pair receiver edge on PADP
.include corner.inc
.include pair.spice

* drive PADP from 0.6 to 1.2 V in 20 ps with VDD on its corner supply
xpadp padp trig vdd 0 pad_devices
xrail vdd trig 0 rail_clamp
vdd vdd 0 {vsupply}
vpadp padp 0 pwl(0 0.6 1n 0.6 1.02n 1.2)

.control
set num_threads=1
save all @n.xpadp.xup.nsg13_lv_pmos[ids] @n.xpadp.xclamp.nsg13_lv_nmos[ids]

* run 6 ns in at least 6000 steps
let steps = 6000
let tstop = 6n
let tstep = tstop/steps
tran $&tstep $&tstop 0 $&tstep

* find the currents
let last = length(time) - 1
let up_channel_high = abs(@n.xpadp.xup.nsg13_lv_pmos[ids][last])
let up_current_high = abs(v.xpadp.vup#branch[last])
let clamp_channel_peak = vecmax(abs(@n.xpadp.xclamp.nsg13_lv_nmos[ids]))

* print the figures
echo "figure up_channel_high $&up_channel_high"
echo "figure up_current_high $&up_current_high"
echo "figure clamp_channel_peak $&clamp_channel_peak"
.endc
.end
