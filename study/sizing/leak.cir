* bc_rx_pair sizing study, pad and VDD leakage
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc

* bias the macro at 1.32 V with both pads low
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 1.32
vpadp padp 0 0
vpadn padn 0 0

.control
set num_threads=1

* sweep both temperatures with the pads at VSS
dc temp 25 125 100
let pad = abs(i(vpadp))
let supply = abs(i(vdd))
let rail = abs(v.xmacro.xrail.vdrain#branch)
let pad_0v_25c = pad[0]
let pad_0v_125c = pad[1]
let vdd_0v_25c = supply[0]
let vdd_0v_125c = supply[1]
let rail_0v_25c = rail[0]
let rail_0v_125c = rail[1]
echo "figure pad_0v_25c $&pad_0v_25c"
echo "figure pad_0v_125c $&pad_0v_125c"
echo "figure vdd_0v_25c $&vdd_0v_25c"
echo "figure vdd_0v_125c $&vdd_0v_125c"
echo "figure rail_0v_25c $&rail_0v_25c"
echo "figure rail_0v_125c $&rail_0v_125c"

* repeat with both pads at 1.32 V
alter vpadp dc=1.32
alter vpadn dc=1.32
dc temp 25 125 100
let pad = abs(i(vpadp))
let pad_1v32_25c = pad[0]
let pad_1v32_125c = pad[1]
echo "figure pad_1v32_25c $&pad_1v32_25c"
echo "figure pad_1v32_125c $&pad_1v32_125c"
.endc
.end
