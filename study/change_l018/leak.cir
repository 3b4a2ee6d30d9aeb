* bc_rx_pair pad and VDD leakage
.include corner.inc
.include pair.spice

* bias the macro at 1.32 V with the pads low
xpadp padp trig vdd 0 pad_devices
xpadn padn trig vdd 0 pad_devices
xdownp 0 padp dantenna w=2u l=2u
xdownn 0 padn dantenna w=2u l=2u
xrail vdd trig 0 rail_clamp
vdd vdd 0 1.32
vpadp padp 0 0
vpadn padn 0 0

.control
set num_threads=1

* sweep both temperatures with the pads at VSS
dc temp 25 125 100
let pad = abs(i(vpadp))
let up = abs(v.xpadp.vup#branch)
let supply = abs(i(vdd))
let pad_0v_25c = pad[0]
let pad_0v_125c = pad[1]
let up_0v_25c = up[0]
let up_0v_125c = up[1]
let vdd_0v_25c = supply[0]
let vdd_0v_125c = supply[1]
echo "figure pad_0v_25c $&pad_0v_25c"
echo "figure pad_0v_125c $&pad_0v_125c"
echo "figure up_0v_25c $&up_0v_25c"
echo "figure up_0v_125c $&up_0v_125c"
echo "figure vdd_0v_25c $&vdd_0v_25c"
echo "figure vdd_0v_125c $&vdd_0v_125c"

* repeat with the pads at 1.32 V
alter vpadp dc=1.32
alter vpadn dc=1.32
dc temp 25 125 100
let pad = abs(i(vpadp))
let up = abs(v.xpadp.vup#branch)
let pad_1v32_25c = pad[0]
let pad_1v32_125c = pad[1]
let up_1v32_125c = up[1]
echo "figure pad_1v32_25c $&pad_1v32_25c"
echo "figure pad_1v32_125c $&pad_1v32_125c"
echo "figure up_1v32_125c $&up_1v32_125c"
.endc
.end
