Output impedance of the section loop
.include setup.inc

* drive IN about AGND
VIN in 0 dc 0 ac 1
C1 in zn {cap}
RZN zn 0 1e12

* drive the X terminals from Y1 and Y3
EXP xp 0 poly(2) in 0 out 0 0 1 1
EXN xn 0 poly(2) in 0 out 0 0 -1 -1
RM xp xs {rm}
VSENSE xs xn 0

* copy the R_M current into ZN
FZN zn 0 VSENSE 1

* buffer ZN with the W output impedance
EW wo 0 zn 0 1
RW wo wl {rbuf}
LW wl out {lbuf}

* add the test current source at OUT
IT 0 out dc 0 ac 0

.control
* check T(s) with IN driven
ac dec 200 1e3 100e6
meas ac t_low find vr(out) at=1e3
meas ac f0 when vp(out)=1.5707963 fall=1

* inject the test current into OUT
alter VIN acmag = 0
alter IT acmag = 1
ac dec 200 1e3 10e6
let zmag = vm(out)
let zbuffer = mag(v(out) - v(wo))
meas ac z10 find zmag at=10e6
meas ac zmax max zmag
meas ac zb10 find zbuffer at=10e6
.endc
.end
