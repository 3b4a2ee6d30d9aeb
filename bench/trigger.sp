trigger bench

* set the test voltage
* The resistance is taken at a fixed 1 V rather than {vdd}, because the hand
* figure of the rppd model has no voltage term.
.param vrppd=1

* drive the trigger resistor from A to B, its substrate on ground
vrppd_a rppd_a 0 {vrppd}
vrppd_b rppd_b 0 0
xrppd rppd_a rppd_b 0 bc_test_rppd

.dc vrppd_a 0 {vrppd} {vrppd/2}

* measure the resistance in kOhm
.meas dc rppd_current find i(vrppd_b) at={vrppd}
.meas dc rppd_res_kohm param='1e-3*vrppd/rppd_current'

.end
