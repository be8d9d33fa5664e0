* conveyor_dc: X offset and supply current with every Y at AGND

* supply, analog ground and bias
vdd vdd 0 {vdd}
vagnd agnd 0 {agnd}
ibias vdd ibias 10u

* conveyor with 1 kohm at each X and Z held at AGND
xdut agnd agnd agnd xp xn zp zn agnd vdd 0 ibias conveyor
rload_xp xp agnd 1k
rload_xn xn agnd 1k
vzp zp agnd 0
vzn zn agnd 0

.control
op

* take the worse X offset
let offset_xp = (v(xp) - v(agnd)) * 1e3
let offset_xn = (v(xn) - v(agnd)) * 1e3
let worst = offset_xp
if abs(offset_xn) > abs(offset_xp)
  let worst = offset_xn
end
let worst_abs = abs(worst)

* supply current, IBIAS included
let supply = -i(vdd) * 1e6

echo "offset_xp_mv = $&offset_xp"
echo "offset_xn_mv = $&offset_xn"
echo "offset_x_signed_mv = $&worst"
echo "offset_x_mv = $&worst_abs"
echo "current_ua = $&supply"
.endc
.end
