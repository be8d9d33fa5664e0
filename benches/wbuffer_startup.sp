* wbuffer_startup: |OUT - ZN| 1 us after ZN leaves a rail, the supply ramped from 0 V with ZN held there

* supply ramp from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* ZN held at VSS, or at VDD as it ramps, and released to AGND at 15 us with a 1 ns edge
vzn_vss zn_vss 0 pwl(0 0 15u 0 15.001u {agnd})
vzn_vdd zn_vdd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u {agnd})

* ZN held at VSS, with no load and with 5 pF, the reference rising with the supply
xdut_vss_unloaded vdd 0 zn_vss out_vss_unloaded ibias_vss_unloaded wbuffer
ibias_vss_unloaded vdd ibias_vss_unloaded pwl(0 0 10u 10u)
xdut_vss_5pf vdd 0 zn_vss out_vss_5pf ibias_vss_5pf wbuffer
ibias_vss_5pf vdd ibias_vss_5pf pwl(0 0 10u 10u)
cload_vss_5pf out_vss_5pf 0 5p

* ZN held at VDD, with no load and with 5 pF
xdut_vdd_unloaded vdd 0 zn_vdd out_vdd_unloaded ibias_vdd_unloaded wbuffer
ibias_vdd_unloaded vdd ibias_vdd_unloaded pwl(0 0 10u 10u)
xdut_vdd_5pf vdd 0 zn_vdd out_vdd_5pf ibias_vdd_5pf wbuffer
ibias_vdd_5pf vdd ibias_vdd_5pf pwl(0 0 10u 10u)
cload_vdd_5pf out_vdd_5pf 0 5p

.control
tran 5n 16.5u 0 5n

* OUT against ZN 1 us after each release
let difference_vss_unloaded = v(out_vss_unloaded) - v(zn_vss)
let difference_vss_5pf = v(out_vss_5pf) - v(zn_vss)
let difference_vdd_unloaded = v(out_vdd_unloaded) - v(zn_vdd)
let difference_vdd_5pf = v(out_vdd_5pf) - v(zn_vdd)
meas tran distance_vss_unloaded find difference_vss_unloaded at=16u
meas tran distance_vss_5pf find difference_vss_5pf at=16u
meas tran distance_vdd_unloaded find difference_vdd_unloaded at=16u
meas tran distance_vdd_5pf find difference_vdd_5pf at=16u

* the worst of the four in mV
let startup_vss_unloaded_mv = abs(distance_vss_unloaded) * 1e3
let startup_vss_5pf_mv = abs(distance_vss_5pf) * 1e3
let startup_vdd_unloaded_mv = abs(distance_vdd_unloaded) * 1e3
let startup_vdd_5pf_mv = abs(distance_vdd_5pf) * 1e3
let copies = vector(4)
let copies[0] = startup_vss_unloaded_mv
let copies[1] = startup_vss_5pf_mv
let copies[2] = startup_vdd_unloaded_mv
let copies[3] = startup_vdd_5pf_mv
let startup_mv = vecmax(copies)
echo "startup_vss_unloaded_mv = $&startup_vss_unloaded_mv"
echo "startup_vss_5pf_mv = $&startup_vss_5pf_mv"
echo "startup_vdd_unloaded_mv = $&startup_vdd_unloaded_mv"
echo "startup_vdd_5pf_mv = $&startup_vdd_5pf_mv"
echo "startup_mv = $&startup_mv"
.endc
.end
