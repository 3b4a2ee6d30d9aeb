finger bench

* set the leakage bias and the up fingers' gate widths
* The leakage bias is a fixed 1.32 V rather than {vdd}, because the leakage rows
* are at 1.32 V at every corner.
.param vleak=1.32
.param w_up_s=5
.param w_up_l=10

* set the capacitance step
.param vstep=10m
.param tstep=1n
.param trise=100p
.param tfrom=0.5n
.param tto=11n

* reverse-bias the down diodes
vleak_down_s leak_down_s 0 {vleak}
xleak_down_s leak_down_s 0 bc_down_diode_s
vleak_down_l leak_down_l 0 {vleak}
xleak_down_l leak_down_l 0 bc_down_diode_l

* hold the up diodes in the IOZL state, TRIGB on VDD as the inverter holds it
vleak_vdd leak_vdd 0 {vleak}
vleak_up_s leak_up_s 0 0
xleak_up_s leak_up_s leak_vdd leak_vdd bc_up_diode_s
vleak_up_l leak_up_l 0 0
xleak_up_l leak_up_l leak_vdd leak_vdd bc_up_diode_l

* step every finger from 0 V
vcap_down_s cap_down_s 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_down_s cap_down_s 0 bc_down_diode_s
vcap_down_l cap_down_l 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_down_l cap_down_l 0 bc_down_diode_l
vcap_up_s cap_up_s 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_up_s cap_up_s 0 0 bc_up_diode_s
vcap_up_l cap_up_l 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_up_l cap_up_l 0 0 bc_up_diode_l

* step the pad clamps and the 24-finger up diode from 0 V
vcap_pad_clamp cap_pad_clamp 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_pad_clamp cap_pad_clamp 0 0 bc_pad_clamp
vcap_vdd_pad_clamp cap_vdd_pad_clamp 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_vdd_pad_clamp 0 0 cap_vdd_pad_clamp 0 bc_vdd_pad_clamp
vcap_up_x24 cap_up_x24 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcap_up_x24 cap_up_x24 0 0 bc_up_diode_x24

.tran 5p {tto+0.1n} 0 20p

* measure leakage in nA
.meas tran bc_down_diode_s_leak_na find par('-1e9*i(vleak_down_s)') at=0.5n
.meas tran bc_down_diode_l_leak_na find par('-1e9*i(vleak_down_l)') at=0.5n
.meas tran bc_up_diode_s_leak_na find par('1e9*i(vleak_up_s)') at=0.5n
.meas tran bc_up_diode_l_leak_na find par('1e9*i(vleak_up_l)') at=0.5n
.meas tran bc_up_diode_s_leak_na_per_um param='bc_up_diode_s_leak_na/w_up_s'
.meas tran bc_up_diode_l_leak_na_per_um param='bc_up_diode_l_leak_na/w_up_l'

* measure charge over swing in fF
* The DC current before and after the step is taken out of the integral,
* because at ff_hot the channels pass more charge in the window than the fingers store.
.meas tran down_s_i_before find i(vcap_down_s) at={tfrom}
.meas tran down_s_i_after find i(vcap_down_s) at={tto}
.meas tran down_s_charge integ i(vcap_down_s) from={tfrom} to={tto}
.meas tran bc_down_diode_s_cap_ff param='-1e15*(down_s_charge-down_s_i_before*(tstep+trise/2-tfrom)-down_s_i_after*(tto-tstep-trise/2))/vstep'

.meas tran down_l_i_before find i(vcap_down_l) at={tfrom}
.meas tran down_l_i_after find i(vcap_down_l) at={tto}
.meas tran down_l_charge integ i(vcap_down_l) from={tfrom} to={tto}
.meas tran bc_down_diode_l_cap_ff param='-1e15*(down_l_charge-down_l_i_before*(tstep+trise/2-tfrom)-down_l_i_after*(tto-tstep-trise/2))/vstep'

.meas tran up_s_i_before find i(vcap_up_s) at={tfrom}
.meas tran up_s_i_after find i(vcap_up_s) at={tto}
.meas tran up_s_charge integ i(vcap_up_s) from={tfrom} to={tto}
.meas tran bc_up_diode_s_cap_ff param='-1e15*(up_s_charge-up_s_i_before*(tstep+trise/2-tfrom)-up_s_i_after*(tto-tstep-trise/2))/vstep'

.meas tran up_l_i_before find i(vcap_up_l) at={tfrom}
.meas tran up_l_i_after find i(vcap_up_l) at={tto}
.meas tran up_l_charge integ i(vcap_up_l) from={tfrom} to={tto}
.meas tran bc_up_diode_l_cap_ff param='-1e15*(up_l_charge-up_l_i_before*(tstep+trise/2-tfrom)-up_l_i_after*(tto-tstep-trise/2))/vstep'

.meas tran pad_clamp_i_before find i(vcap_pad_clamp) at={tfrom}
.meas tran pad_clamp_i_after find i(vcap_pad_clamp) at={tto}
.meas tran pad_clamp_charge integ i(vcap_pad_clamp) from={tfrom} to={tto}
.meas tran bc_pad_clamp_cap_ff param='-1e15*(pad_clamp_charge-pad_clamp_i_before*(tstep+trise/2-tfrom)-pad_clamp_i_after*(tto-tstep-trise/2))/vstep'

.meas tran vdd_pad_clamp_i_before find i(vcap_vdd_pad_clamp) at={tfrom}
.meas tran vdd_pad_clamp_i_after find i(vcap_vdd_pad_clamp) at={tto}
.meas tran vdd_pad_clamp_charge integ i(vcap_vdd_pad_clamp) from={tfrom} to={tto}
.meas tran bc_vdd_pad_clamp_cap_ff param='-1e15*(vdd_pad_clamp_charge-vdd_pad_clamp_i_before*(tstep+trise/2-tfrom)-vdd_pad_clamp_i_after*(tto-tstep-trise/2))/vstep'

.meas tran up_x24_i_before find i(vcap_up_x24) at={tfrom}
.meas tran up_x24_i_after find i(vcap_up_x24) at={tto}
.meas tran up_x24_charge integ i(vcap_up_x24) from={tfrom} to={tto}
.meas tran bc_up_diode_x24_cap_ff param='-1e15*(up_x24_charge-up_x24_i_before*(tstep+trise/2-tfrom)-up_x24_i_after*(tto-tstep-trise/2))/vstep'

.end
