* bc_rx_pair sizing study, rail clamp leakage alone
.include corner.inc
.include candidate.inc

* bias the bare rail clamp off at 1.32 V
xclamp drain 0 0 0 sg13_lv_nmos w={rail_w} l=0.13u ng={rail_ng}
vdrain vdd drain 0
vdd vdd 0 1.32

.control
set num_threads=1
dc temp 25 125 100
let rail = abs(i(vdrain))
let rail_25c = rail[0]
let rail_125c = rail[1]
echo "figure rail_25c $&rail_25c"
echo "figure rail_125c $&rail_125c"
.endc
.end
