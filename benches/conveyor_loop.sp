* conveyor_loop: X loop gain, broken at the pair-3 gate of one X loop in each copy

* supply and analog ground
vdd vdd 0 {vdd}
vagnd agnd 0 {agnd}

* Each copy opens one loop at its pair-3 gate. A 1 MH inductor keeps the gate on X at DC,
* and a 1 F capacitor drives it from the AC source, so the loop is open above a few mHz.

* XP loop opened, 270 ohm at each X
xdut_xp_270 agnd agnd agnd xp_xp_270 xn_xp_270 zp_xp_270 zn_xp_270 agnd vdd 0 ibias_xp_270 gate_xp_270 xn_xp_270 conveyor_open
ibias_xp_270 vdd ibias_xp_270 10u
rload_xp_xp_270 xp_xp_270 agnd 270
rload_xn_xp_270 xn_xp_270 agnd 270
vzp_xp_270 zp_xp_270 agnd 0
vzn_xp_270 zn_xp_270 agnd 0
lbreak_xp_270 xp_xp_270 gate_xp_270 1meg
cbreak_xp_270 gate_xp_270 inject_xp_270 1
vinject_xp_270 inject_xp_270 agnd dc 0 ac 1

* XP loop opened, 1 kohm at each X
xdut_xp_1k agnd agnd agnd xp_xp_1k xn_xp_1k zp_xp_1k zn_xp_1k agnd vdd 0 ibias_xp_1k gate_xp_1k xn_xp_1k conveyor_open
ibias_xp_1k vdd ibias_xp_1k 10u
rload_xp_xp_1k xp_xp_1k agnd 1k
rload_xn_xp_1k xn_xp_1k agnd 1k
vzp_xp_1k zp_xp_1k agnd 0
vzn_xp_1k zn_xp_1k agnd 0
lbreak_xp_1k xp_xp_1k gate_xp_1k 1meg
cbreak_xp_1k gate_xp_1k inject_xp_1k 1
vinject_xp_1k inject_xp_1k agnd dc 0 ac 1

* XP loop opened, 3 kohm at each X
xdut_xp_3k agnd agnd agnd xp_xp_3k xn_xp_3k zp_xp_3k zn_xp_3k agnd vdd 0 ibias_xp_3k gate_xp_3k xn_xp_3k conveyor_open
ibias_xp_3k vdd ibias_xp_3k 10u
rload_xp_xp_3k xp_xp_3k agnd 3k
rload_xn_xp_3k xn_xp_3k agnd 3k
vzp_xp_3k zp_xp_3k agnd 0
vzn_xp_3k zn_xp_3k agnd 0
lbreak_xp_3k xp_xp_3k gate_xp_3k 1meg
cbreak_xp_3k gate_xp_3k inject_xp_3k 1
vinject_xp_3k inject_xp_3k agnd dc 0 ac 1

* XP loop opened, 11 kohm at each X
xdut_xp_11k agnd agnd agnd xp_xp_11k xn_xp_11k zp_xp_11k zn_xp_11k agnd vdd 0 ibias_xp_11k gate_xp_11k xn_xp_11k conveyor_open
ibias_xp_11k vdd ibias_xp_11k 10u
rload_xp_xp_11k xp_xp_11k agnd 11k
rload_xn_xp_11k xn_xp_11k agnd 11k
vzp_xp_11k zp_xp_11k agnd 0
vzn_xp_11k zn_xp_11k agnd 0
lbreak_xp_11k xp_xp_11k gate_xp_11k 1meg
cbreak_xp_11k gate_xp_11k inject_xp_11k 1
vinject_xp_11k inject_xp_11k agnd dc 0 ac 1

* XP loop opened, 22 kohm at each X
xdut_xp_22k agnd agnd agnd xp_xp_22k xn_xp_22k zp_xp_22k zn_xp_22k agnd vdd 0 ibias_xp_22k gate_xp_22k xn_xp_22k conveyor_open
ibias_xp_22k vdd ibias_xp_22k 10u
rload_xp_xp_22k xp_xp_22k agnd 22k
rload_xn_xp_22k xn_xp_22k agnd 22k
vzp_xp_22k zp_xp_22k agnd 0
vzn_xp_22k zn_xp_22k agnd 0
lbreak_xp_22k xp_xp_22k gate_xp_22k 1meg
cbreak_xp_22k gate_xp_22k inject_xp_22k 1
vinject_xp_22k inject_xp_22k agnd dc 0 ac 1

* XN loop opened, 270 ohm at each X
xdut_xn_270 agnd agnd agnd xp_xn_270 xn_xn_270 zp_xn_270 zn_xn_270 agnd vdd 0 ibias_xn_270 xp_xn_270 gate_xn_270 conveyor_open
ibias_xn_270 vdd ibias_xn_270 10u
rload_xp_xn_270 xp_xn_270 agnd 270
rload_xn_xn_270 xn_xn_270 agnd 270
vzp_xn_270 zp_xn_270 agnd 0
vzn_xn_270 zn_xn_270 agnd 0
lbreak_xn_270 xn_xn_270 gate_xn_270 1meg
cbreak_xn_270 gate_xn_270 inject_xn_270 1
vinject_xn_270 inject_xn_270 agnd dc 0 ac 1

* XN loop opened, 1 kohm at each X
xdut_xn_1k agnd agnd agnd xp_xn_1k xn_xn_1k zp_xn_1k zn_xn_1k agnd vdd 0 ibias_xn_1k xp_xn_1k gate_xn_1k conveyor_open
ibias_xn_1k vdd ibias_xn_1k 10u
rload_xp_xn_1k xp_xn_1k agnd 1k
rload_xn_xn_1k xn_xn_1k agnd 1k
vzp_xn_1k zp_xn_1k agnd 0
vzn_xn_1k zn_xn_1k agnd 0
lbreak_xn_1k xn_xn_1k gate_xn_1k 1meg
cbreak_xn_1k gate_xn_1k inject_xn_1k 1
vinject_xn_1k inject_xn_1k agnd dc 0 ac 1

* XN loop opened, 3 kohm at each X
xdut_xn_3k agnd agnd agnd xp_xn_3k xn_xn_3k zp_xn_3k zn_xn_3k agnd vdd 0 ibias_xn_3k xp_xn_3k gate_xn_3k conveyor_open
ibias_xn_3k vdd ibias_xn_3k 10u
rload_xp_xn_3k xp_xn_3k agnd 3k
rload_xn_xn_3k xn_xn_3k agnd 3k
vzp_xn_3k zp_xn_3k agnd 0
vzn_xn_3k zn_xn_3k agnd 0
lbreak_xn_3k xn_xn_3k gate_xn_3k 1meg
cbreak_xn_3k gate_xn_3k inject_xn_3k 1
vinject_xn_3k inject_xn_3k agnd dc 0 ac 1

* XN loop opened, 11 kohm at each X
xdut_xn_11k agnd agnd agnd xp_xn_11k xn_xn_11k zp_xn_11k zn_xn_11k agnd vdd 0 ibias_xn_11k xp_xn_11k gate_xn_11k conveyor_open
ibias_xn_11k vdd ibias_xn_11k 10u
rload_xp_xn_11k xp_xn_11k agnd 11k
rload_xn_xn_11k xn_xn_11k agnd 11k
vzp_xn_11k zp_xn_11k agnd 0
vzn_xn_11k zn_xn_11k agnd 0
lbreak_xn_11k xn_xn_11k gate_xn_11k 1meg
cbreak_xn_11k gate_xn_11k inject_xn_11k 1
vinject_xn_11k inject_xn_11k agnd dc 0 ac 1

* XN loop opened, 22 kohm at each X
xdut_xn_22k agnd agnd agnd xp_xn_22k xn_xn_22k zp_xn_22k zn_xn_22k agnd vdd 0 ibias_xn_22k xp_xn_22k gate_xn_22k conveyor_open
ibias_xn_22k vdd ibias_xn_22k 10u
rload_xp_xn_22k xp_xn_22k agnd 22k
rload_xn_xn_22k xn_xn_22k agnd 22k
vzp_xn_22k zp_xn_22k agnd 0
vzn_xn_22k zn_xn_22k agnd 0
lbreak_xn_22k xn_xn_22k gate_xn_22k 1meg
cbreak_xn_22k gate_xn_22k inject_xn_22k 1
vinject_xn_22k inject_xn_22k agnd dc 0 ac 1

.control
ac dec 40 1 10g

* write each return ratio
let t_xp_270 = -v(xp_xp_270)/v(gate_xp_270)
let t_xp_1k = -v(xp_xp_1k)/v(gate_xp_1k)
let t_xp_3k = -v(xp_xp_3k)/v(gate_xp_3k)
let t_xp_11k = -v(xp_xp_11k)/v(gate_xp_11k)
let t_xp_22k = -v(xp_xp_22k)/v(gate_xp_22k)
let t_xn_270 = -v(xn_xn_270)/v(gate_xn_270)
let t_xn_1k = -v(xn_xn_1k)/v(gate_xn_1k)
let t_xn_3k = -v(xn_xn_3k)/v(gate_xn_3k)
let t_xn_11k = -v(xn_xn_11k)/v(gate_xn_11k)
let t_xn_22k = -v(xn_xn_22k)/v(gate_xn_22k)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata conveyor_loop.data t_xp_270 t_xp_1k t_xp_3k t_xp_11k t_xp_22k t_xn_270 t_xn_1k t_xn_3k t_xn_11k t_xn_22k
.endc
.end
