* wbuffer_step: overshoot of OUT for 100 mV steps up and down at ZN, 5 pF at OUT

* supply
vdd vdd 0 {vdd}

* ZN steps from AGND at 50 ns with a 1 ns edge, up in one copy and down in the other
vzn_up zn_up 0 pwl(0 {agnd} 50n {agnd} 51n {agnd + 0.1})
vzn_down zn_down 0 pwl(0 {agnd} 50n {agnd} 51n {agnd - 0.1})

* step up
xdut_up vdd 0 zn_up out_up ibias_up wbuffer
ibias_up vdd ibias_up 10u
cload_up out_up 0 5p

* step down
xdut_down vdd 0 zn_down out_down ibias_down wbuffer
ibias_down vdd ibias_down 10u
cload_down out_down 0 5p

.control
tran 0.1n 1.05u 0 0.1n

* OUT before the step, at its extreme, and 1 us after the step
meas tran start_up find v(out_up) at=50n
meas tran peak_up max v(out_up) from=50n to=1.05u
meas tran settled_up find v(out_up) at=1.05u
meas tran start_down find v(out_down) at=50n
meas tran trough_down min v(out_down) from=50n to=1.05u
meas tran settled_down find v(out_down) at=1.05u

* overshoot of each step in % of OUT's own step
let step_up_mv = (settled_up - start_up) * 1e3
let step_down_mv = (start_down - settled_down) * 1e3
let overshoot_up_pct = 100 * (peak_up - settled_up) / (settled_up - start_up)
let overshoot_down_pct = 100 * (settled_down - trough_down) / (start_down - settled_down)
let both = vector(2)
let both[0] = overshoot_up_pct
let both[1] = overshoot_down_pct
let overshoot_pct = vecmax(both)
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"

* Print no overshoot where OUT has not followed both steps by half their size, since
* the ratio of a step that did not happen means nothing, and then the row fails.
if step_up_mv > 50 and step_down_mv > 50
  echo "overshoot_up_pct = $&overshoot_up_pct"
  echo "overshoot_down_pct = $&overshoot_down_pct"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "OUT moved by $&step_up_mv mV and $&step_down_mv mV, less than half of each step"
end
.endc
.end
