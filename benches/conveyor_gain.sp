* conveyor_gain: V(X)/V(Y1) at DC and at 18 MHz, R_M/2 from each X to AGND

* supply, analog ground and the Y1 signal
vdd vdd 0 {vdd}
vagnd agnd 0 {agnd}
vy1 y1 agnd dc 0 ac 1

* 270 ohm loads
xdut_270 y1 agnd agnd xp_270 xn_270 zp_270 zn_270 agnd vdd 0 ibias_270 conveyor
ibias_270 vdd ibias_270 10u
rload_xp_270 xp_270 agnd 270
rload_xn_270 xn_270 agnd 270
vzp_270 zp_270 agnd 0
vzn_270 zn_270 agnd 0

* 1 kohm loads
xdut_1k y1 agnd agnd xp_1k xn_1k zp_1k zn_1k agnd vdd 0 ibias_1k conveyor
ibias_1k vdd ibias_1k 10u
rload_xp_1k xp_1k agnd 1k
rload_xn_1k xn_1k agnd 1k
vzp_1k zp_1k agnd 0
vzn_1k zn_1k agnd 0

* 11 kohm loads
xdut_11k y1 agnd agnd xp_11k xn_11k zp_11k zn_11k agnd vdd 0 ibias_11k conveyor
ibias_11k vdd ibias_11k 10u
rload_xp_11k xp_11k agnd 11k
rload_xn_11k xn_11k agnd 11k
vzp_11k zp_11k agnd 0
vzn_11k zn_11k agnd 0

* 22 kohm loads
xdut_22k y1 agnd agnd xp_22k xn_22k zp_22k zn_22k agnd vdd 0 ibias_22k conveyor
ibias_22k vdd ibias_22k 10u
rload_xp_22k xp_22k agnd 22k
rload_xn_22k xn_22k agnd 22k
vzp_22k zp_22k agnd 0
vzn_22k zn_22k agnd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* gain near DC at every load
ac lin 1 1 1
let g_xp_270 = v(xp_270)/v(y1)
let g_xn_270 = v(xn_270)/v(y1)
let g_xp_11k = v(xp_11k)/v(y1)
let g_xn_11k = v(xn_11k)/v(y1)
let g_xp_22k = v(xp_22k)/v(y1)
let g_xn_22k = v(xn_22k)/v(y1)
wrdata conveyor_gain_dc.data g_xp_270 g_xn_270 g_xp_11k g_xn_11k g_xp_22k g_xn_22k

* gain at 18 MHz with 1 kohm
ac lin 1 18meg 18meg
let g_xp_1k = v(xp_1k)/v(y1)
let g_xn_1k = v(xn_1k)/v(y1)
wrdata conveyor_gain_18mhz.data g_xp_1k g_xn_1k
.endc
.end
