* conveyor_alpha: I(Z)/I(X) at 5 MHz with 3 kohm from each X to AGND

* supply, analog ground and the Y1 signal
vdd vdd 0 {vdd}
vagnd agnd 0 {agnd}
vy1 y1 agnd dc 0 ac 1
ibias vdd ibias 10u

* conveyor with its X currents measured into the loads
xdut y1 agnd agnd xp xn zp zn agnd vdd 0 ibias conveyor
vix_xp xp xp_load 0
rload_xp xp_load agnd 3k
vix_xn xn xn_load 0
rload_xn xn_load agnd 3k

* Z held at AGND, measuring the Z currents
vzp zp agnd 0
vzn zn agnd 0

.control
ac lin 1 5meg 5meg

* write each Z current over its X current, both taken out of the cell
let alpha_xp = i(vzp)/i(vix_xp)
let alpha_xn = i(vzn)/i(vix_xn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata conveyor_alpha.data alpha_xp alpha_xn
.endc
.end
