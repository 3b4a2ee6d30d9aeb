* bc_rx_pair second sizing study, forward current of one ESD diode
.include corner.inc
.include junction.inc

* bias the junction from anode to cathode
vanode anode 0 {bias}
vcathode cathode 0 0

.control
set num_threads=1
op
let forward_current = -i(vanode)
echo "figure forward_current $&forward_current"
.endc
.end
