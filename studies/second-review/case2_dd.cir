All-pass loop with DD input stages
.include setup.inc
.param agnd={vdd/2} vdrain={vdd-0.8} itail=20u
.param cap=10p rm={1/(3.14159265358979*f0*cap)} amp=50m
* tighten the tolerances, the separate tails give HD2 near 0.01 %
.options reltol=1e-6 abstol=1e-12 vntol=1e-9 method=gear
.csparam fin={fin}

.subckt pairs_shared p1 m1 p2 m2 p3 m3 dp dm
XA1 dp p1 s 0 sg13_hv_nmos w=2u l=1u ng=1
XB1 dm m1 s 0 sg13_hv_nmos w=2u l=1u ng=1
XA2 dp p2 s 0 sg13_hv_nmos w=2u l=1u ng=1
XB2 dm m2 s 0 sg13_hv_nmos w=2u l=1u ng=1
XA3 dp p3 s 0 sg13_hv_nmos w=2u l=1u ng=1
XB3 dm m3 s 0 sg13_hv_nmos w=2u l=1u ng=1
IT s 0 {3*itail}
.ends

.subckt pairs_separate p1 m1 p2 m2 p3 m3 dp dm
XA1 dp p1 s1 0 sg13_hv_nmos w=2u l=1u ng=1
XB1 dm m1 s1 0 sg13_hv_nmos w=2u l=1u ng=1
XA2 dp p2 s2 0 sg13_hv_nmos w=2u l=1u ng=1
XB2 dm m2 s2 0 sg13_hv_nmos w=2u l=1u ng=1
XA3 dp p3 s3 0 sg13_hv_nmos w=2u l=1u ng=1
XB3 dm m3 s3 0 sg13_hv_nmos w=2u l=1u ng=1
IT1 s1 0 {itail}
IT2 s2 0 {itail}
IT3 s3 0 {itail}
.ends

.subckt ddloop p1 m1 p2 m2 p3 m3 x ref vload
* sense the drain currents
VLP vload dp 0
VLM vload dm 0
.if (shared == 1)
XPAIRS p1 m1 p2 m2 p3 m3 dp dm pairs_shared
.else
XPAIRS p1 m1 p2 m2 p3 m3 dp dm pairs_separate
.endif

* integrate and buffer to X
FXP ref xi VLP 1
FXM xi ref VLM 1
CX xi ref 10f
RX xi ref 1e9
EX x ref xi ref 1
.ends

* bias the reference levels
VAG agnd 0 {agnd}
VLD vload 0 {vdrain}

* build the section
VIN in agnd sin(0 {amp} {fin})
C1 in zn {cap}
RZN zn agnd 1e9
XLP in agnd out agnd agnd xp xp agnd vload ddloop
XLN agnd in agnd out agnd xn xn agnd vload ddloop
RM xp xs {rm}
VSENSE xs xn 0

* copy the R_M current into ZN
FZN zn agnd VSENSE 1

* buffer ZN to OUT
* add a 1 ps pole at OUT, the first time step fails without it
EW wo agnd zn agnd 1
RW wo out 100
CW out agnd 10f

.control
op
let period = 1 / fin
let tstep = period / 200
let tstart = 2u
let tstop = tstart + 10u
tran $&tstep $&tstop $&tstart $&tstep
linearize v(in) v(out) v(xp) v(xn)
wrdata case2.dat v(in) v(out) v(xp) v(xn)
.endc
.end
