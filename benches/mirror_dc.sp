* mirror_dc: ratio error of every 1:2 mirror tile, with its output held at the reference's drain voltage
* written by benches/gen_mirror_dc.py --deck mirror_dc; do not edit

vdd vdd 0 {vdd}

* tile nmirror_1x1
i_nmirror_1x1 vdd iref_nmirror_1x1 10u
b_nmirror_1x1 vcasc_nmirror_1x1 0 v=v(iref_nmirror_1x1)+0.4
e_nmirror_1x1 hold_nmirror_1x1 0 iref_nmirror_1x1 0 1
v_nmirror_1x1 hold_nmirror_1x1 out_nmirror_1x1 0
x_nmirror_1x1 iref_nmirror_1x1 out_nmirror_1x1 vcasc_nmirror_1x1 0 nmirror_1x1

* tile nmirror_1x2
i_nmirror_1x2 vdd iref_nmirror_1x2 20u
b_nmirror_1x2 vcasc_nmirror_1x2 0 v=v(iref_nmirror_1x2)+0.4
e_nmirror_1x2 hold_nmirror_1x2 0 iref_nmirror_1x2 0 1
v_nmirror_1x2 hold_nmirror_1x2 out_nmirror_1x2 0
x_nmirror_1x2 iref_nmirror_1x2 out_nmirror_1x2 vcasc_nmirror_1x2 0 nmirror_1x2

* tile nmirror_1x3
i_nmirror_1x3 vdd iref_nmirror_1x3 30u
b_nmirror_1x3 vcasc_nmirror_1x3 0 v=v(iref_nmirror_1x3)+0.4
e_nmirror_1x3 hold_nmirror_1x3 0 iref_nmirror_1x3 0 1
v_nmirror_1x3 hold_nmirror_1x3 out_nmirror_1x3 0
x_nmirror_1x3 iref_nmirror_1x3 out_nmirror_1x3 vcasc_nmirror_1x3 0 nmirror_1x3

* tile nmirror_1x4
i_nmirror_1x4 vdd iref_nmirror_1x4 40u
b_nmirror_1x4 vcasc_nmirror_1x4 0 v=v(iref_nmirror_1x4)+0.4
e_nmirror_1x4 hold_nmirror_1x4 0 iref_nmirror_1x4 0 1
v_nmirror_1x4 hold_nmirror_1x4 out_nmirror_1x4 0
x_nmirror_1x4 iref_nmirror_1x4 out_nmirror_1x4 vcasc_nmirror_1x4 0 nmirror_1x4

* tile nmirror_2x1
i_nmirror_2x1 vdd iref_nmirror_2x1 20u
b_nmirror_2x1 vcasc_nmirror_2x1 0 v=v(iref_nmirror_2x1)+0.4
e_nmirror_2x1 hold_nmirror_2x1 0 iref_nmirror_2x1 0 1
v_nmirror_2x1 hold_nmirror_2x1 out_nmirror_2x1 0
x_nmirror_2x1 iref_nmirror_2x1 out_nmirror_2x1 vcasc_nmirror_2x1 0 nmirror_2x1

* tile nmirror_2x2
i_nmirror_2x2 vdd iref_nmirror_2x2 40u
b_nmirror_2x2 vcasc_nmirror_2x2 0 v=v(iref_nmirror_2x2)+0.4
e_nmirror_2x2 hold_nmirror_2x2 0 iref_nmirror_2x2 0 1
v_nmirror_2x2 hold_nmirror_2x2 out_nmirror_2x2 0
x_nmirror_2x2 iref_nmirror_2x2 out_nmirror_2x2 vcasc_nmirror_2x2 0 nmirror_2x2

* tile nmirror_2x3
i_nmirror_2x3 vdd iref_nmirror_2x3 60u
b_nmirror_2x3 vcasc_nmirror_2x3 0 v=v(iref_nmirror_2x3)+0.4
e_nmirror_2x3 hold_nmirror_2x3 0 iref_nmirror_2x3 0 1
v_nmirror_2x3 hold_nmirror_2x3 out_nmirror_2x3 0
x_nmirror_2x3 iref_nmirror_2x3 out_nmirror_2x3 vcasc_nmirror_2x3 0 nmirror_2x3

* tile nmirror_2x4
i_nmirror_2x4 vdd iref_nmirror_2x4 80u
b_nmirror_2x4 vcasc_nmirror_2x4 0 v=v(iref_nmirror_2x4)+0.4
e_nmirror_2x4 hold_nmirror_2x4 0 iref_nmirror_2x4 0 1
v_nmirror_2x4 hold_nmirror_2x4 out_nmirror_2x4 0
x_nmirror_2x4 iref_nmirror_2x4 out_nmirror_2x4 vcasc_nmirror_2x4 0 nmirror_2x4

* tile nmirror_3x1
i_nmirror_3x1 vdd iref_nmirror_3x1 30u
b_nmirror_3x1 vcasc_nmirror_3x1 0 v=v(iref_nmirror_3x1)+0.4
e_nmirror_3x1 hold_nmirror_3x1 0 iref_nmirror_3x1 0 1
v_nmirror_3x1 hold_nmirror_3x1 out_nmirror_3x1 0
x_nmirror_3x1 iref_nmirror_3x1 out_nmirror_3x1 vcasc_nmirror_3x1 0 nmirror_3x1

* tile nmirror_3x2
i_nmirror_3x2 vdd iref_nmirror_3x2 60u
b_nmirror_3x2 vcasc_nmirror_3x2 0 v=v(iref_nmirror_3x2)+0.4
e_nmirror_3x2 hold_nmirror_3x2 0 iref_nmirror_3x2 0 1
v_nmirror_3x2 hold_nmirror_3x2 out_nmirror_3x2 0
x_nmirror_3x2 iref_nmirror_3x2 out_nmirror_3x2 vcasc_nmirror_3x2 0 nmirror_3x2

* tile nmirror_3x3
i_nmirror_3x3 vdd iref_nmirror_3x3 90u
b_nmirror_3x3 vcasc_nmirror_3x3 0 v=v(iref_nmirror_3x3)+0.4
e_nmirror_3x3 hold_nmirror_3x3 0 iref_nmirror_3x3 0 1
v_nmirror_3x3 hold_nmirror_3x3 out_nmirror_3x3 0
x_nmirror_3x3 iref_nmirror_3x3 out_nmirror_3x3 vcasc_nmirror_3x3 0 nmirror_3x3

* tile nmirror_3x4
i_nmirror_3x4 vdd iref_nmirror_3x4 120u
b_nmirror_3x4 vcasc_nmirror_3x4 0 v=v(iref_nmirror_3x4)+0.4
e_nmirror_3x4 hold_nmirror_3x4 0 iref_nmirror_3x4 0 1
v_nmirror_3x4 hold_nmirror_3x4 out_nmirror_3x4 0
x_nmirror_3x4 iref_nmirror_3x4 out_nmirror_3x4 vcasc_nmirror_3x4 0 nmirror_3x4

* tile nmirror_4x1
i_nmirror_4x1 vdd iref_nmirror_4x1 40u
b_nmirror_4x1 vcasc_nmirror_4x1 0 v=v(iref_nmirror_4x1)+0.4
e_nmirror_4x1 hold_nmirror_4x1 0 iref_nmirror_4x1 0 1
v_nmirror_4x1 hold_nmirror_4x1 out_nmirror_4x1 0
x_nmirror_4x1 iref_nmirror_4x1 out_nmirror_4x1 vcasc_nmirror_4x1 0 nmirror_4x1

* tile nmirror_4x2
i_nmirror_4x2 vdd iref_nmirror_4x2 80u
b_nmirror_4x2 vcasc_nmirror_4x2 0 v=v(iref_nmirror_4x2)+0.4
e_nmirror_4x2 hold_nmirror_4x2 0 iref_nmirror_4x2 0 1
v_nmirror_4x2 hold_nmirror_4x2 out_nmirror_4x2 0
x_nmirror_4x2 iref_nmirror_4x2 out_nmirror_4x2 vcasc_nmirror_4x2 0 nmirror_4x2

* tile nmirror_4x3
i_nmirror_4x3 vdd iref_nmirror_4x3 120u
b_nmirror_4x3 vcasc_nmirror_4x3 0 v=v(iref_nmirror_4x3)+0.4
e_nmirror_4x3 hold_nmirror_4x3 0 iref_nmirror_4x3 0 1
v_nmirror_4x3 hold_nmirror_4x3 out_nmirror_4x3 0
x_nmirror_4x3 iref_nmirror_4x3 out_nmirror_4x3 vcasc_nmirror_4x3 0 nmirror_4x3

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

* tile pmirror_1x2
i_pmirror_1x2 iref_pmirror_1x2 0 20u
b_pmirror_1x2 vcasc_pmirror_1x2 0 v=v(iref_pmirror_1x2)-0.4
e_pmirror_1x2 hold_pmirror_1x2 0 iref_pmirror_1x2 0 1
v_pmirror_1x2 hold_pmirror_1x2 out_pmirror_1x2 0
x_pmirror_1x2 iref_pmirror_1x2 out_pmirror_1x2 vcasc_pmirror_1x2 vdd pmirror_1x2

* tile pmirror_1x3
i_pmirror_1x3 iref_pmirror_1x3 0 30u
b_pmirror_1x3 vcasc_pmirror_1x3 0 v=v(iref_pmirror_1x3)-0.4
e_pmirror_1x3 hold_pmirror_1x3 0 iref_pmirror_1x3 0 1
v_pmirror_1x3 hold_pmirror_1x3 out_pmirror_1x3 0
x_pmirror_1x3 iref_pmirror_1x3 out_pmirror_1x3 vcasc_pmirror_1x3 vdd pmirror_1x3

* tile pmirror_1x4
i_pmirror_1x4 iref_pmirror_1x4 0 40u
b_pmirror_1x4 vcasc_pmirror_1x4 0 v=v(iref_pmirror_1x4)-0.4
e_pmirror_1x4 hold_pmirror_1x4 0 iref_pmirror_1x4 0 1
v_pmirror_1x4 hold_pmirror_1x4 out_pmirror_1x4 0
x_pmirror_1x4 iref_pmirror_1x4 out_pmirror_1x4 vcasc_pmirror_1x4 vdd pmirror_1x4

* tile pmirror_2x1
i_pmirror_2x1 iref_pmirror_2x1 0 20u
b_pmirror_2x1 vcasc_pmirror_2x1 0 v=v(iref_pmirror_2x1)-0.4
e_pmirror_2x1 hold_pmirror_2x1 0 iref_pmirror_2x1 0 1
v_pmirror_2x1 hold_pmirror_2x1 out_pmirror_2x1 0
x_pmirror_2x1 iref_pmirror_2x1 out_pmirror_2x1 vcasc_pmirror_2x1 vdd pmirror_2x1

* tile pmirror_2x2
i_pmirror_2x2 iref_pmirror_2x2 0 40u
b_pmirror_2x2 vcasc_pmirror_2x2 0 v=v(iref_pmirror_2x2)-0.4
e_pmirror_2x2 hold_pmirror_2x2 0 iref_pmirror_2x2 0 1
v_pmirror_2x2 hold_pmirror_2x2 out_pmirror_2x2 0
x_pmirror_2x2 iref_pmirror_2x2 out_pmirror_2x2 vcasc_pmirror_2x2 vdd pmirror_2x2

* tile pmirror_2x3
i_pmirror_2x3 iref_pmirror_2x3 0 60u
b_pmirror_2x3 vcasc_pmirror_2x3 0 v=v(iref_pmirror_2x3)-0.4
e_pmirror_2x3 hold_pmirror_2x3 0 iref_pmirror_2x3 0 1
v_pmirror_2x3 hold_pmirror_2x3 out_pmirror_2x3 0
x_pmirror_2x3 iref_pmirror_2x3 out_pmirror_2x3 vcasc_pmirror_2x3 vdd pmirror_2x3

* tile pmirror_2x4
i_pmirror_2x4 iref_pmirror_2x4 0 80u
b_pmirror_2x4 vcasc_pmirror_2x4 0 v=v(iref_pmirror_2x4)-0.4
e_pmirror_2x4 hold_pmirror_2x4 0 iref_pmirror_2x4 0 1
v_pmirror_2x4 hold_pmirror_2x4 out_pmirror_2x4 0
x_pmirror_2x4 iref_pmirror_2x4 out_pmirror_2x4 vcasc_pmirror_2x4 vdd pmirror_2x4

* tile pmirror_3x1
i_pmirror_3x1 iref_pmirror_3x1 0 30u
b_pmirror_3x1 vcasc_pmirror_3x1 0 v=v(iref_pmirror_3x1)-0.4
e_pmirror_3x1 hold_pmirror_3x1 0 iref_pmirror_3x1 0 1
v_pmirror_3x1 hold_pmirror_3x1 out_pmirror_3x1 0
x_pmirror_3x1 iref_pmirror_3x1 out_pmirror_3x1 vcasc_pmirror_3x1 vdd pmirror_3x1

* tile pmirror_3x2
i_pmirror_3x2 iref_pmirror_3x2 0 60u
b_pmirror_3x2 vcasc_pmirror_3x2 0 v=v(iref_pmirror_3x2)-0.4
e_pmirror_3x2 hold_pmirror_3x2 0 iref_pmirror_3x2 0 1
v_pmirror_3x2 hold_pmirror_3x2 out_pmirror_3x2 0
x_pmirror_3x2 iref_pmirror_3x2 out_pmirror_3x2 vcasc_pmirror_3x2 vdd pmirror_3x2

* tile pmirror_3x3
i_pmirror_3x3 iref_pmirror_3x3 0 90u
b_pmirror_3x3 vcasc_pmirror_3x3 0 v=v(iref_pmirror_3x3)-0.4
e_pmirror_3x3 hold_pmirror_3x3 0 iref_pmirror_3x3 0 1
v_pmirror_3x3 hold_pmirror_3x3 out_pmirror_3x3 0
x_pmirror_3x3 iref_pmirror_3x3 out_pmirror_3x3 vcasc_pmirror_3x3 vdd pmirror_3x3

* tile pmirror_3x4
i_pmirror_3x4 iref_pmirror_3x4 0 120u
b_pmirror_3x4 vcasc_pmirror_3x4 0 v=v(iref_pmirror_3x4)-0.4
e_pmirror_3x4 hold_pmirror_3x4 0 iref_pmirror_3x4 0 1
v_pmirror_3x4 hold_pmirror_3x4 out_pmirror_3x4 0
x_pmirror_3x4 iref_pmirror_3x4 out_pmirror_3x4 vcasc_pmirror_3x4 vdd pmirror_3x4

* tile pmirror_4x1
i_pmirror_4x1 iref_pmirror_4x1 0 40u
b_pmirror_4x1 vcasc_pmirror_4x1 0 v=v(iref_pmirror_4x1)-0.4
e_pmirror_4x1 hold_pmirror_4x1 0 iref_pmirror_4x1 0 1
v_pmirror_4x1 hold_pmirror_4x1 out_pmirror_4x1 0
x_pmirror_4x1 iref_pmirror_4x1 out_pmirror_4x1 vcasc_pmirror_4x1 vdd pmirror_4x1

* tile pmirror_4x2
i_pmirror_4x2 iref_pmirror_4x2 0 80u
b_pmirror_4x2 vcasc_pmirror_4x2 0 v=v(iref_pmirror_4x2)-0.4
e_pmirror_4x2 hold_pmirror_4x2 0 iref_pmirror_4x2 0 1
v_pmirror_4x2 hold_pmirror_4x2 out_pmirror_4x2 0
x_pmirror_4x2 iref_pmirror_4x2 out_pmirror_4x2 vcasc_pmirror_4x2 vdd pmirror_4x2

* tile pmirror_4x3
i_pmirror_4x3 iref_pmirror_4x3 0 120u
b_pmirror_4x3 vcasc_pmirror_4x3 0 v=v(iref_pmirror_4x3)-0.4
e_pmirror_4x3 hold_pmirror_4x3 0 iref_pmirror_4x3 0 1
v_pmirror_4x3 hold_pmirror_4x3 out_pmirror_4x3 0
x_pmirror_4x3 iref_pmirror_4x3 out_pmirror_4x3 vcasc_pmirror_4x3 vdd pmirror_4x3

* tile pmirror_4x4
i_pmirror_4x4 iref_pmirror_4x4 0 160u
b_pmirror_4x4 vcasc_pmirror_4x4 0 v=v(iref_pmirror_4x4)-0.4
e_pmirror_4x4 hold_pmirror_4x4 0 iref_pmirror_4x4 0 1
v_pmirror_4x4 hold_pmirror_4x4 out_pmirror_4x4 0
x_pmirror_4x4 iref_pmirror_4x4 out_pmirror_4x4 vcasc_pmirror_4x4 vdd pmirror_4x4

.control
op
let e = 100 * (i(v_nmirror_1x1) / 20e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_1x2) / 40e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_1x3) / 60e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_1x4) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_2x1) / 40e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_2x2) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_2x3) / 120e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_2x4) / 160e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_3x1) / 60e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_3x2) / 120e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_3x3) / 180e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_3x4) / 240e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_4x1) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_4x2) / 160e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_4x3) / 240e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (i(v_nmirror_4x4) / 320e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_1x1) / 20e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_1x2) / 40e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_1x3) / 60e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_1x4) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_2x1) / 40e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_2x2) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_2x3) / 120e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_2x4) / 160e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_3x1) / 60e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_3x2) / 120e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_3x3) / 180e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_3x4) / 240e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_4x1) / 80e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_4x2) / 160e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_4x3) / 240e-6 - 1)
echo "ratio_error_pct = $&e"
let e = 100 * (-i(v_pmirror_4x4) / 320e-6 - 1)
echo "ratio_error_pct = $&e"
.endc
.end
