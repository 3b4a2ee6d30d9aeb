* bc_rx_pair sizing study, pad capacitance
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc

* bias PADP with VDD on its corner supply and PADN at the common mode
* The route's far end is left open, so the figure holds the macro and not the receiver.
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 {vsupply}
vpadp padp 0 dc 0 ac 1
vpadn padn 0 0.9

.control
set num_threads=1

* step PADP from 0 to 1.32 V and take the 10 MHz admittance at each point
foreach bias 0 0.11 0.22 0.33 0.44 0.55 0.66 0.77 0.88 0.99 1.1 1.21 1.32
  alter vpadp dc = $bias
  ac lin 1 10meg 10meg
  let pad_cap = -imag(i(vpadp)) / (2 * pi * 10e6)
  echo "point $bias $&pad_cap"
end
.endc
.end
