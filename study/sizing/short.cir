* bc_rx_pair sizing study, HBM source into a short
.include corner.inc

* discharge the source into a short
chbm charge 0 100p ic=500
lhbm charge series 2.5u
rhbm series 0 1.5k

.control
set num_threads=1
tran 0.1n 2u 0 0.1n uic
let current = abs(i(lhbm))
let short_peak = vecmax(current)
let rise_start = vecmin(time + (current lt 0.1 * short_peak))
let rise_end = vecmin(time + (current lt 0.9 * short_peak))
let short_rise = rise_end - rise_start
echo "figure short_peak $&short_peak"
echo "figure short_rise $&short_rise"
.endc
.end
