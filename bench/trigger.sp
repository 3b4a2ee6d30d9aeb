trigger bench

* set the capacitance step
.param vstep=10m
.param tstep=1n
.param trise=100p
.param tfrom=0.5n
.param tto=11n

* set the resistance bias
* The resistance is taken at a fixed 1 V rather than {vdd}, because the hand
* figure of the rppd model has no voltage term.
.param vrppd=1

* step the top plate of the MIM from 0 V
vcmim_plus cmim_plus 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcmim cmim_plus 0 bc_test_cap_cmim

* drive the trigger resistor from A to B, its substrate on ground
vrppd_a rppd_a 0 {vrppd}
vrppd_b rppd_b 0 0
xrppd rppd_a rppd_b 0 bc_test_rppd

* run one transient, in which the resistor sits at its DC bias throughout
.tran 5p {tto+0.1n} 0 20p

* measure charge over swing in fF
.meas tran cmim_charge integ i(vcmim_plus) from={tfrom} to={tto}
.meas tran cmim_cap_ff param='-1e15*cmim_charge/vstep'

* measure the resistance in kOhm
.meas tran rppd_current find i(vrppd_b) at={tto}
.meas tran rppd_res_kohm param='1e-3*vrppd/rppd_current'

.end
