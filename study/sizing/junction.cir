* bc_rx_pair sizing study, forward drain junction of the PMOS against its finger count
.include corner.inc

* hold the junction area and perimeter of the 24-finger device and change the finger count
* The last device doubles the area and perimeter at 24 fingers instead.
x6 p6 vdd vdd vdd sg13_lv_pmos w=120u l=0.18u ng=6 as=24.3p ad=22.8p ps=139.7u pd=129.12u
x12 p12 vdd vdd vdd sg13_lv_pmos w=120u l=0.18u ng=12 as=24.3p ad=22.8p ps=139.7u pd=129.12u
x24 p24 vdd vdd vdd sg13_lv_pmos w=120u l=0.18u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.12u
x48 p48 vdd vdd vdd sg13_lv_pmos w=120u l=0.18u ng=48 as=24.3p ad=22.8p ps=139.7u pd=129.12u
x24big p24big vdd vdd vdd sg13_lv_pmos w=120u l=0.18u ng=24 as=48.6p ad=45.6p ps=279.4u pd=258.24u
v6 pad p6 0
v12 pad p12 0
v24 pad p24 0
v48 pad p48 0
v24big pad p24big 0

* bias the drains at a PS zap's pad and VDD
vvdd vdd 0 1.5
vpad pad 0 2.7

.control
set num_threads=1
op
let fingers_6 = abs(i(v6))
let fingers_12 = abs(i(v12))
let fingers_24 = abs(i(v24))
let fingers_48 = abs(i(v48))
let fingers_24_double = abs(i(v24big))
echo "figure fingers_6 $&fingers_6"
echo "figure fingers_12 $&fingers_12"
echo "figure fingers_24 $&fingers_24"
echo "figure fingers_48 $&fingers_48"
echo "figure fingers_24_double $&fingers_24_double"
.endc
.end
