* bc_rx_pair sizing study, kit analog pad capacitance
.include corner.inc
.include corner_hv.inc
.include sg13g2_io.spi

* bias the kit pad with iovdd at 3.3 V and vdd on the corner supply
xpad 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog
vdd vdd 0 {vsupply}
viovdd iovdd 0 3.3
vpad pad 0 dc 0 ac 1

.control
set num_threads=1

* step the pad from 0 to 1.32 V and take the 10 MHz admittance at each point
foreach bias 0 0.11 0.22 0.33 0.44 0.55 0.66 0.77 0.88 0.99 1.1 1.21 1.32
  alter vpad dc = $bias
  ac lin 1 10meg 10meg
  let pad_cap = -imag(i(vpad)) / (2 * pi * 10e6)
  echo "point $bias $&pad_cap"
end
.endc
.end
