trigger bench

* set the capacitance step
.param vstep=10m
.param tstep=1n
.param trise=100p
.param tfrom=0.5n
.param tto=11n

* step the top plate of the MIM from 0 V
vcmim_plus cmim_plus 0 pwl(0 0 {tstep} 0 {tstep+trise} {vstep})
xcmim cmim_plus 0 bc_test_cap_cmim

.tran 5p {tto+0.1n} 0 20p

* measure charge over swing in fF
.meas tran cmim_charge integ i(vcmim_plus) from={tfrom} to={tto}
.meas tran cmim_cap_ff param='-1e15*cmim_charge/vstep'

.end
