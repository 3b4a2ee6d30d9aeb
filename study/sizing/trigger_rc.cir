* bc_rx_pair sizing study, trigger resistor and capacitor alone
.include corner.inc
.include candidate.inc

* drive the rppd with 1 V and the cap_cmim with 1 V AC at 1 MHz
xres rtop 0 0 rppd w=0.5u l={res_l}
vres rtop 0 dc 1
xcap ctop 0 cap_cmim w={cap_side} l={cap_side}
vcap ctop 0 dc 0 ac 1

.control
set num_threads=1

* read the resistance at DC and the capacitance from the 1 MHz admittance
op
let r_trigger = 1 / abs(vres#branch)
echo "figure r_trigger $&r_trigger"
ac lin 1 1meg 1meg
let c_trigger = abs(imag(i(vcap))) / (2 * pi * 1e6)
echo "figure c_trigger $&c_trigger"
.endc
.end
