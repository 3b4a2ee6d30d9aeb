* bc_rx_pair pad capacitance
.include corner.inc
.include pair.spice

* bias one pad with VDD on its corner supply
xpadp padp trig vdd 0 pad_devices
xdownp 0 padp dantenna w=2u l=2u
xrail vdd trig 0 rail_clamp
vdd vdd 0 {vsupply}
vpadp padp 0 dc 0 ac 1

.control
set num_threads=1

* step the pad from 0 to 1.32 V and take the 10 MHz admittance at each point
foreach bias 0 0.11 0.22 0.33 0.44 0.55 0.66 0.77 0.88 0.99 1.1 1.21 1.32
  alter vpadp dc = $bias
  ac lin 1 10meg 10meg
  let pad_cap = -imag(i(vpadp)) / (2 * pi * 10e6)
  let up_cap = imag(v.xpadp.vup#branch) / (2 * pi * 10e6)
  echo "point $bias $&pad_cap $&up_cap"
end
.endc
.end
