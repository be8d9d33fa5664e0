* conveyor_rx: R_x at XP and at XN, AC current into each X with every Y at AGND

* supply and analog ground
vdd vdd 0 {vdd}
vagnd agnd 0 {agnd}

* current into XP, both X unloaded
xdut_xp agnd agnd agnd xp_xp xn_xp zp_xp zn_xp agnd vdd 0 ibias_xp conveyor
ibias_xp vdd ibias_xp 10u
vzp_xp zp_xp agnd 0
vzn_xp zn_xp agnd 0
iinject_xp agnd xp_xp dc 0 ac 1

* current into XN, both X unloaded
xdut_xn agnd agnd agnd xp_xn xn_xn zp_xn zn_xn agnd vdd 0 ibias_xn conveyor
ibias_xn vdd ibias_xn 10u
vzp_xn zp_xn agnd 0
vzn_xn zn_xn agnd 0
iinject_xn agnd xn_xn dc 0 ac 1

.control
ac dec 50 100 20meg

* write the impedance seen into each X
let z_xp = v(xp_xp)
let z_xn = v(xn_xn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata conveyor_rx.data z_xp z_xn
.endc
.end
