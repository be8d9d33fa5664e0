Input device curvature
.include setup.inc
.param agnd={vdd/2} vdrain={vdd-0.8} itail=20u
.csparam idevice={itail/2}
.csparam agnd={agnd}

* bias one input device
VG g 0 {agnd}
VD d 0 {vdrain}
VS s 0 0.6
XM1 d g s 0 sg13_hv_nmos w=2u l=1u ng=1

.control
* find the source bias
dc VS 0.2 1.2 0.5m
let id = -i(VD)
meas dc vsource when id=idevice
alter VS dc = vsource

* take gm and its slope
let vlow = agnd - 0.3
let vhigh = agnd + 0.3
dc VG $&vlow $&vhigh 0.5m
let id = -i(VD)
let gm = deriv(id)
let gm_slope = deriv(gm)
let vov_eff = gm / gm_slope
let vov_gm = 2 * id / gm
meas dc vgate when id=idevice
meas dc vov_eff_bias find vov_eff when id=idevice
meas dc vov_gm_bias find vov_gm when id=idevice
.endc
.end
