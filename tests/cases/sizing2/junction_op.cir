* second sizing study, one pad column at DC with the PMOS drain junction forward
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc

* hold PAD above VDD with every channel off
xpad pad rx vdd 0 trig trigb pad_column
vdd vdd 0 0
vtrig trig 0 0
vtrigb trigb 0 2.5
vpad pad 0 1.5

.control
set num_threads=1
op
let junction_v = v(xpad.up_d) - v(xpad.up_b)
let drain_a = (v(xpad.pad_bus) - v(xpad.up_d)) / r_up_drain
echo "figure junction_v $&junction_v"
echo "figure drain_a $&drain_a"
.endc
.end
