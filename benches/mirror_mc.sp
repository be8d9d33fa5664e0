* mirror_mc: ratio error of the smallest and largest 1:2 mirror tiles, one figure each, with its output held at the reference's drain voltage
* written by benches/gen_mirror_dc.py --deck mirror_mc; do not edit

vdd vdd 0 {vdd}

* tile nmirror_1x1
i_nmirror_1x1 vdd iref_nmirror_1x1 10u
b_nmirror_1x1 vcasc_nmirror_1x1 0 v=v(iref_nmirror_1x1)+0.4
e_nmirror_1x1 hold_nmirror_1x1 0 iref_nmirror_1x1 0 1
v_nmirror_1x1 hold_nmirror_1x1 out_nmirror_1x1 0
x_nmirror_1x1 iref_nmirror_1x1 out_nmirror_1x1 vcasc_nmirror_1x1 0 nmirror_1x1

* tile nmirror_4x4
i_nmirror_4x4 vdd iref_nmirror_4x4 160u
b_nmirror_4x4 vcasc_nmirror_4x4 0 v=v(iref_nmirror_4x4)+0.4
e_nmirror_4x4 hold_nmirror_4x4 0 iref_nmirror_4x4 0 1
v_nmirror_4x4 hold_nmirror_4x4 out_nmirror_4x4 0
x_nmirror_4x4 iref_nmirror_4x4 out_nmirror_4x4 vcasc_nmirror_4x4 0 nmirror_4x4

* tile pmirror_1x1
i_pmirror_1x1 iref_pmirror_1x1 0 10u
b_pmirror_1x1 vcasc_pmirror_1x1 0 v=v(iref_pmirror_1x1)-0.4
e_pmirror_1x1 hold_pmirror_1x1 0 iref_pmirror_1x1 0 1
v_pmirror_1x1 hold_pmirror_1x1 out_pmirror_1x1 0
x_pmirror_1x1 iref_pmirror_1x1 out_pmirror_1x1 vcasc_pmirror_1x1 vdd pmirror_1x1

* tile pmirror_4x4
i_pmirror_4x4 iref_pmirror_4x4 0 160u
b_pmirror_4x4 vcasc_pmirror_4x4 0 v=v(iref_pmirror_4x4)-0.4
e_pmirror_4x4 hold_pmirror_4x4 0 iref_pmirror_4x4 0 1
v_pmirror_4x4 hold_pmirror_4x4 out_pmirror_4x4 0
x_pmirror_4x4 iref_pmirror_4x4 out_pmirror_4x4 vcasc_pmirror_4x4 vdd pmirror_4x4

.control
op
let e = 100 * (i(v_nmirror_1x1) / 20e-6 - 1)
echo "nmirror_1x1_error_pct = $&e"
let e = 100 * (i(v_nmirror_4x4) / 320e-6 - 1)
echo "nmirror_4x4_error_pct = $&e"
let e = 100 * (-i(v_pmirror_1x1) / 20e-6 - 1)
echo "pmirror_1x1_error_pct = $&e"
let e = 100 * (-i(v_pmirror_4x4) / 320e-6 - 1)
echo "pmirror_4x4_error_pct = $&e"
.endc
.end
