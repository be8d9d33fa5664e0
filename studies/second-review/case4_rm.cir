Triode tuning resistor
.include setup.inc
.param agnd={vdd/2}

* bias the channel about AGND
VD d 0 {agnd}
VS s 0 {agnd}
VG g 0 {agnd+vgs}
XM1 d g s 0 sg13_hv_nmos w=12u l=2u ng=1

.control
op
print @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[vth]

* sweep the drain 10 mV either side
let v0 = v(d)
let vstart = v0 - 0.01
let vstop = v0 + 0.01
dc VD $&vstart $&vstop 1m
let slope = (i(VD)[20] - i(VD)[0]) / 0.02
print slope
.endc
.end
