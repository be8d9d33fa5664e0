* tiles_dc: every unit of every tile against one kit device of the same size
* written by benches/gen_tiles_dc.py --set tiles; do not edit

* supply and bias
vdd vdd 0 {vdd}
vgn gn 0 1.65
vdn dn 0 1.65
vgp gp vdd -1.65
vdp dp vdd -1.65

* reference devices
vref0 dn dref0 0
xref0 dref0 gn 0 0 sg13_hv_nmos w=2u l=0.5u ng=2
vref1 dp dref1 0
xref1 dref1 gp vdd vdd sg13_hv_pmos w=2u l=0.5u ng=2

* tile nmos_1x1
v_nmos_1x1_0_0 dn d_nmos_1x1_0_0 0
x_nmos_1x1 d_nmos_1x1_0_0 gn 0 0 nmos_1x1

* tile nmos_1x2
v_nmos_1x2_0_0 dn d_nmos_1x2_0_0 0
v_nmos_1x2_0_1 dn d_nmos_1x2_0_1 0
x_nmos_1x2 d_nmos_1x2_0_0 gn 0 d_nmos_1x2_0_1 gn 0 0 nmos_1x2

* tile nmos_1x3
v_nmos_1x3_0_0 dn d_nmos_1x3_0_0 0
v_nmos_1x3_0_1 dn d_nmos_1x3_0_1 0
v_nmos_1x3_0_2 dn d_nmos_1x3_0_2 0
x_nmos_1x3 d_nmos_1x3_0_0 gn 0 d_nmos_1x3_0_1 gn 0 d_nmos_1x3_0_2 gn 0 0 nmos_1x3

* tile nmos_1x4
v_nmos_1x4_0_0 dn d_nmos_1x4_0_0 0
v_nmos_1x4_0_1 dn d_nmos_1x4_0_1 0
v_nmos_1x4_0_2 dn d_nmos_1x4_0_2 0
v_nmos_1x4_0_3 dn d_nmos_1x4_0_3 0
x_nmos_1x4 d_nmos_1x4_0_0 gn 0 d_nmos_1x4_0_1 gn 0 d_nmos_1x4_0_2 gn 0 d_nmos_1x4_0_3 gn 0 0 nmos_1x4

* tile nmos_2x1
v_nmos_2x1_0_0 dn d_nmos_2x1_0_0 0
v_nmos_2x1_1_0 dn d_nmos_2x1_1_0 0
x_nmos_2x1 d_nmos_2x1_0_0 gn 0 d_nmos_2x1_1_0 gn 0 0 nmos_2x1

* tile nmos_2x2
v_nmos_2x2_0_0 dn d_nmos_2x2_0_0 0
v_nmos_2x2_0_1 dn d_nmos_2x2_0_1 0
v_nmos_2x2_1_0 dn d_nmos_2x2_1_0 0
v_nmos_2x2_1_1 dn d_nmos_2x2_1_1 0
x_nmos_2x2 d_nmos_2x2_0_0 gn 0 d_nmos_2x2_0_1 gn 0 d_nmos_2x2_1_0 gn 0 d_nmos_2x2_1_1 gn 0 0 nmos_2x2

* tile nmos_2x3
v_nmos_2x3_0_0 dn d_nmos_2x3_0_0 0
v_nmos_2x3_0_1 dn d_nmos_2x3_0_1 0
v_nmos_2x3_0_2 dn d_nmos_2x3_0_2 0
v_nmos_2x3_1_0 dn d_nmos_2x3_1_0 0
v_nmos_2x3_1_1 dn d_nmos_2x3_1_1 0
v_nmos_2x3_1_2 dn d_nmos_2x3_1_2 0
x_nmos_2x3 d_nmos_2x3_0_0 gn 0 d_nmos_2x3_0_1 gn 0 d_nmos_2x3_0_2 gn 0 d_nmos_2x3_1_0 gn 0 d_nmos_2x3_1_1 gn 0 d_nmos_2x3_1_2 gn 0 0 nmos_2x3

* tile nmos_2x4
v_nmos_2x4_0_0 dn d_nmos_2x4_0_0 0
v_nmos_2x4_0_1 dn d_nmos_2x4_0_1 0
v_nmos_2x4_0_2 dn d_nmos_2x4_0_2 0
v_nmos_2x4_0_3 dn d_nmos_2x4_0_3 0
v_nmos_2x4_1_0 dn d_nmos_2x4_1_0 0
v_nmos_2x4_1_1 dn d_nmos_2x4_1_1 0
v_nmos_2x4_1_2 dn d_nmos_2x4_1_2 0
v_nmos_2x4_1_3 dn d_nmos_2x4_1_3 0
x_nmos_2x4 d_nmos_2x4_0_0 gn 0 d_nmos_2x4_0_1 gn 0 d_nmos_2x4_0_2 gn 0 d_nmos_2x4_0_3 gn 0 d_nmos_2x4_1_0 gn 0 d_nmos_2x4_1_1 gn 0 d_nmos_2x4_1_2 gn 0 d_nmos_2x4_1_3 gn 0 0 nmos_2x4

* tile nmos_3x1
v_nmos_3x1_0_0 dn d_nmos_3x1_0_0 0
v_nmos_3x1_1_0 dn d_nmos_3x1_1_0 0
v_nmos_3x1_2_0 dn d_nmos_3x1_2_0 0
x_nmos_3x1 d_nmos_3x1_0_0 gn 0 d_nmos_3x1_1_0 gn 0 d_nmos_3x1_2_0 gn 0 0 nmos_3x1

* tile nmos_3x2
v_nmos_3x2_0_0 dn d_nmos_3x2_0_0 0
v_nmos_3x2_0_1 dn d_nmos_3x2_0_1 0
v_nmos_3x2_1_0 dn d_nmos_3x2_1_0 0
v_nmos_3x2_1_1 dn d_nmos_3x2_1_1 0
v_nmos_3x2_2_0 dn d_nmos_3x2_2_0 0
v_nmos_3x2_2_1 dn d_nmos_3x2_2_1 0
x_nmos_3x2 d_nmos_3x2_0_0 gn 0 d_nmos_3x2_0_1 gn 0 d_nmos_3x2_1_0 gn 0 d_nmos_3x2_1_1 gn 0 d_nmos_3x2_2_0 gn 0 d_nmos_3x2_2_1 gn 0 0 nmos_3x2

* tile nmos_3x3
v_nmos_3x3_0_0 dn d_nmos_3x3_0_0 0
v_nmos_3x3_0_1 dn d_nmos_3x3_0_1 0
v_nmos_3x3_0_2 dn d_nmos_3x3_0_2 0
v_nmos_3x3_1_0 dn d_nmos_3x3_1_0 0
v_nmos_3x3_1_1 dn d_nmos_3x3_1_1 0
v_nmos_3x3_1_2 dn d_nmos_3x3_1_2 0
v_nmos_3x3_2_0 dn d_nmos_3x3_2_0 0
v_nmos_3x3_2_1 dn d_nmos_3x3_2_1 0
v_nmos_3x3_2_2 dn d_nmos_3x3_2_2 0
x_nmos_3x3 d_nmos_3x3_0_0 gn 0 d_nmos_3x3_0_1 gn 0 d_nmos_3x3_0_2 gn 0 d_nmos_3x3_1_0 gn 0 d_nmos_3x3_1_1 gn 0 d_nmos_3x3_1_2 gn 0 d_nmos_3x3_2_0 gn 0 d_nmos_3x3_2_1 gn 0 d_nmos_3x3_2_2 gn 0 0 nmos_3x3

* tile nmos_3x4
v_nmos_3x4_0_0 dn d_nmos_3x4_0_0 0
v_nmos_3x4_0_1 dn d_nmos_3x4_0_1 0
v_nmos_3x4_0_2 dn d_nmos_3x4_0_2 0
v_nmos_3x4_0_3 dn d_nmos_3x4_0_3 0
v_nmos_3x4_1_0 dn d_nmos_3x4_1_0 0
v_nmos_3x4_1_1 dn d_nmos_3x4_1_1 0
v_nmos_3x4_1_2 dn d_nmos_3x4_1_2 0
v_nmos_3x4_1_3 dn d_nmos_3x4_1_3 0
v_nmos_3x4_2_0 dn d_nmos_3x4_2_0 0
v_nmos_3x4_2_1 dn d_nmos_3x4_2_1 0
v_nmos_3x4_2_2 dn d_nmos_3x4_2_2 0
v_nmos_3x4_2_3 dn d_nmos_3x4_2_3 0
x_nmos_3x4 d_nmos_3x4_0_0 gn 0 d_nmos_3x4_0_1 gn 0 d_nmos_3x4_0_2 gn 0 d_nmos_3x4_0_3 gn 0 d_nmos_3x4_1_0 gn 0 d_nmos_3x4_1_1 gn 0 d_nmos_3x4_1_2 gn 0 d_nmos_3x4_1_3 gn 0 d_nmos_3x4_2_0 gn 0 d_nmos_3x4_2_1 gn 0 d_nmos_3x4_2_2 gn 0 d_nmos_3x4_2_3 gn 0 0 nmos_3x4

* tile nmos_4x1
v_nmos_4x1_0_0 dn d_nmos_4x1_0_0 0
v_nmos_4x1_1_0 dn d_nmos_4x1_1_0 0
v_nmos_4x1_2_0 dn d_nmos_4x1_2_0 0
v_nmos_4x1_3_0 dn d_nmos_4x1_3_0 0
x_nmos_4x1 d_nmos_4x1_0_0 gn 0 d_nmos_4x1_1_0 gn 0 d_nmos_4x1_2_0 gn 0 d_nmos_4x1_3_0 gn 0 0 nmos_4x1

* tile nmos_4x2
v_nmos_4x2_0_0 dn d_nmos_4x2_0_0 0
v_nmos_4x2_0_1 dn d_nmos_4x2_0_1 0
v_nmos_4x2_1_0 dn d_nmos_4x2_1_0 0
v_nmos_4x2_1_1 dn d_nmos_4x2_1_1 0
v_nmos_4x2_2_0 dn d_nmos_4x2_2_0 0
v_nmos_4x2_2_1 dn d_nmos_4x2_2_1 0
v_nmos_4x2_3_0 dn d_nmos_4x2_3_0 0
v_nmos_4x2_3_1 dn d_nmos_4x2_3_1 0
x_nmos_4x2 d_nmos_4x2_0_0 gn 0 d_nmos_4x2_0_1 gn 0 d_nmos_4x2_1_0 gn 0 d_nmos_4x2_1_1 gn 0 d_nmos_4x2_2_0 gn 0 d_nmos_4x2_2_1 gn 0 d_nmos_4x2_3_0 gn 0 d_nmos_4x2_3_1 gn 0 0 nmos_4x2

* tile nmos_4x3
v_nmos_4x3_0_0 dn d_nmos_4x3_0_0 0
v_nmos_4x3_0_1 dn d_nmos_4x3_0_1 0
v_nmos_4x3_0_2 dn d_nmos_4x3_0_2 0
v_nmos_4x3_1_0 dn d_nmos_4x3_1_0 0
v_nmos_4x3_1_1 dn d_nmos_4x3_1_1 0
v_nmos_4x3_1_2 dn d_nmos_4x3_1_2 0
v_nmos_4x3_2_0 dn d_nmos_4x3_2_0 0
v_nmos_4x3_2_1 dn d_nmos_4x3_2_1 0
v_nmos_4x3_2_2 dn d_nmos_4x3_2_2 0
v_nmos_4x3_3_0 dn d_nmos_4x3_3_0 0
v_nmos_4x3_3_1 dn d_nmos_4x3_3_1 0
v_nmos_4x3_3_2 dn d_nmos_4x3_3_2 0
x_nmos_4x3 d_nmos_4x3_0_0 gn 0 d_nmos_4x3_0_1 gn 0 d_nmos_4x3_0_2 gn 0 d_nmos_4x3_1_0 gn 0 d_nmos_4x3_1_1 gn 0 d_nmos_4x3_1_2 gn 0 d_nmos_4x3_2_0 gn 0 d_nmos_4x3_2_1 gn 0 d_nmos_4x3_2_2 gn 0 d_nmos_4x3_3_0 gn 0 d_nmos_4x3_3_1 gn 0 d_nmos_4x3_3_2 gn 0 0 nmos_4x3

* tile nmos_4x4
v_nmos_4x4_0_0 dn d_nmos_4x4_0_0 0
v_nmos_4x4_0_1 dn d_nmos_4x4_0_1 0
v_nmos_4x4_0_2 dn d_nmos_4x4_0_2 0
v_nmos_4x4_0_3 dn d_nmos_4x4_0_3 0
v_nmos_4x4_1_0 dn d_nmos_4x4_1_0 0
v_nmos_4x4_1_1 dn d_nmos_4x4_1_1 0
v_nmos_4x4_1_2 dn d_nmos_4x4_1_2 0
v_nmos_4x4_1_3 dn d_nmos_4x4_1_3 0
v_nmos_4x4_2_0 dn d_nmos_4x4_2_0 0
v_nmos_4x4_2_1 dn d_nmos_4x4_2_1 0
v_nmos_4x4_2_2 dn d_nmos_4x4_2_2 0
v_nmos_4x4_2_3 dn d_nmos_4x4_2_3 0
v_nmos_4x4_3_0 dn d_nmos_4x4_3_0 0
v_nmos_4x4_3_1 dn d_nmos_4x4_3_1 0
v_nmos_4x4_3_2 dn d_nmos_4x4_3_2 0
v_nmos_4x4_3_3 dn d_nmos_4x4_3_3 0
x_nmos_4x4 d_nmos_4x4_0_0 gn 0 d_nmos_4x4_0_1 gn 0 d_nmos_4x4_0_2 gn 0 d_nmos_4x4_0_3 gn 0 d_nmos_4x4_1_0 gn 0 d_nmos_4x4_1_1 gn 0 d_nmos_4x4_1_2 gn 0 d_nmos_4x4_1_3 gn 0 d_nmos_4x4_2_0 gn 0 d_nmos_4x4_2_1 gn 0 d_nmos_4x4_2_2 gn 0 d_nmos_4x4_2_3 gn 0 d_nmos_4x4_3_0 gn 0 d_nmos_4x4_3_1 gn 0 d_nmos_4x4_3_2 gn 0 d_nmos_4x4_3_3 gn 0 0 nmos_4x4

* tile pmos_1x1
v_pmos_1x1_0_0 dp d_pmos_1x1_0_0 0
x_pmos_1x1 d_pmos_1x1_0_0 gp vdd vdd pmos_1x1

* tile pmos_1x2
v_pmos_1x2_0_0 dp d_pmos_1x2_0_0 0
v_pmos_1x2_0_1 dp d_pmos_1x2_0_1 0
x_pmos_1x2 d_pmos_1x2_0_0 gp vdd d_pmos_1x2_0_1 gp vdd vdd pmos_1x2

* tile pmos_1x3
v_pmos_1x3_0_0 dp d_pmos_1x3_0_0 0
v_pmos_1x3_0_1 dp d_pmos_1x3_0_1 0
v_pmos_1x3_0_2 dp d_pmos_1x3_0_2 0
x_pmos_1x3 d_pmos_1x3_0_0 gp vdd d_pmos_1x3_0_1 gp vdd d_pmos_1x3_0_2 gp vdd vdd pmos_1x3

* tile pmos_1x4
v_pmos_1x4_0_0 dp d_pmos_1x4_0_0 0
v_pmos_1x4_0_1 dp d_pmos_1x4_0_1 0
v_pmos_1x4_0_2 dp d_pmos_1x4_0_2 0
v_pmos_1x4_0_3 dp d_pmos_1x4_0_3 0
x_pmos_1x4 d_pmos_1x4_0_0 gp vdd d_pmos_1x4_0_1 gp vdd d_pmos_1x4_0_2 gp vdd d_pmos_1x4_0_3 gp vdd vdd pmos_1x4

* tile pmos_2x1
v_pmos_2x1_0_0 dp d_pmos_2x1_0_0 0
v_pmos_2x1_1_0 dp d_pmos_2x1_1_0 0
x_pmos_2x1 d_pmos_2x1_0_0 gp vdd d_pmos_2x1_1_0 gp vdd vdd pmos_2x1

* tile pmos_2x2
v_pmos_2x2_0_0 dp d_pmos_2x2_0_0 0
v_pmos_2x2_0_1 dp d_pmos_2x2_0_1 0
v_pmos_2x2_1_0 dp d_pmos_2x2_1_0 0
v_pmos_2x2_1_1 dp d_pmos_2x2_1_1 0
x_pmos_2x2 d_pmos_2x2_0_0 gp vdd d_pmos_2x2_0_1 gp vdd d_pmos_2x2_1_0 gp vdd d_pmos_2x2_1_1 gp vdd vdd pmos_2x2

* tile pmos_2x3
v_pmos_2x3_0_0 dp d_pmos_2x3_0_0 0
v_pmos_2x3_0_1 dp d_pmos_2x3_0_1 0
v_pmos_2x3_0_2 dp d_pmos_2x3_0_2 0
v_pmos_2x3_1_0 dp d_pmos_2x3_1_0 0
v_pmos_2x3_1_1 dp d_pmos_2x3_1_1 0
v_pmos_2x3_1_2 dp d_pmos_2x3_1_2 0
x_pmos_2x3 d_pmos_2x3_0_0 gp vdd d_pmos_2x3_0_1 gp vdd d_pmos_2x3_0_2 gp vdd d_pmos_2x3_1_0 gp vdd d_pmos_2x3_1_1 gp vdd d_pmos_2x3_1_2 gp vdd vdd pmos_2x3

* tile pmos_2x4
v_pmos_2x4_0_0 dp d_pmos_2x4_0_0 0
v_pmos_2x4_0_1 dp d_pmos_2x4_0_1 0
v_pmos_2x4_0_2 dp d_pmos_2x4_0_2 0
v_pmos_2x4_0_3 dp d_pmos_2x4_0_3 0
v_pmos_2x4_1_0 dp d_pmos_2x4_1_0 0
v_pmos_2x4_1_1 dp d_pmos_2x4_1_1 0
v_pmos_2x4_1_2 dp d_pmos_2x4_1_2 0
v_pmos_2x4_1_3 dp d_pmos_2x4_1_3 0
x_pmos_2x4 d_pmos_2x4_0_0 gp vdd d_pmos_2x4_0_1 gp vdd d_pmos_2x4_0_2 gp vdd d_pmos_2x4_0_3 gp vdd d_pmos_2x4_1_0 gp vdd d_pmos_2x4_1_1 gp vdd d_pmos_2x4_1_2 gp vdd d_pmos_2x4_1_3 gp vdd vdd pmos_2x4

* tile pmos_3x1
v_pmos_3x1_0_0 dp d_pmos_3x1_0_0 0
v_pmos_3x1_1_0 dp d_pmos_3x1_1_0 0
v_pmos_3x1_2_0 dp d_pmos_3x1_2_0 0
x_pmos_3x1 d_pmos_3x1_0_0 gp vdd d_pmos_3x1_1_0 gp vdd d_pmos_3x1_2_0 gp vdd vdd pmos_3x1

* tile pmos_3x2
v_pmos_3x2_0_0 dp d_pmos_3x2_0_0 0
v_pmos_3x2_0_1 dp d_pmos_3x2_0_1 0
v_pmos_3x2_1_0 dp d_pmos_3x2_1_0 0
v_pmos_3x2_1_1 dp d_pmos_3x2_1_1 0
v_pmos_3x2_2_0 dp d_pmos_3x2_2_0 0
v_pmos_3x2_2_1 dp d_pmos_3x2_2_1 0
x_pmos_3x2 d_pmos_3x2_0_0 gp vdd d_pmos_3x2_0_1 gp vdd d_pmos_3x2_1_0 gp vdd d_pmos_3x2_1_1 gp vdd d_pmos_3x2_2_0 gp vdd d_pmos_3x2_2_1 gp vdd vdd pmos_3x2

* tile pmos_3x3
v_pmos_3x3_0_0 dp d_pmos_3x3_0_0 0
v_pmos_3x3_0_1 dp d_pmos_3x3_0_1 0
v_pmos_3x3_0_2 dp d_pmos_3x3_0_2 0
v_pmos_3x3_1_0 dp d_pmos_3x3_1_0 0
v_pmos_3x3_1_1 dp d_pmos_3x3_1_1 0
v_pmos_3x3_1_2 dp d_pmos_3x3_1_2 0
v_pmos_3x3_2_0 dp d_pmos_3x3_2_0 0
v_pmos_3x3_2_1 dp d_pmos_3x3_2_1 0
v_pmos_3x3_2_2 dp d_pmos_3x3_2_2 0
x_pmos_3x3 d_pmos_3x3_0_0 gp vdd d_pmos_3x3_0_1 gp vdd d_pmos_3x3_0_2 gp vdd d_pmos_3x3_1_0 gp vdd d_pmos_3x3_1_1 gp vdd d_pmos_3x3_1_2 gp vdd d_pmos_3x3_2_0 gp vdd d_pmos_3x3_2_1 gp vdd d_pmos_3x3_2_2 gp vdd vdd pmos_3x3

* tile pmos_3x4
v_pmos_3x4_0_0 dp d_pmos_3x4_0_0 0
v_pmos_3x4_0_1 dp d_pmos_3x4_0_1 0
v_pmos_3x4_0_2 dp d_pmos_3x4_0_2 0
v_pmos_3x4_0_3 dp d_pmos_3x4_0_3 0
v_pmos_3x4_1_0 dp d_pmos_3x4_1_0 0
v_pmos_3x4_1_1 dp d_pmos_3x4_1_1 0
v_pmos_3x4_1_2 dp d_pmos_3x4_1_2 0
v_pmos_3x4_1_3 dp d_pmos_3x4_1_3 0
v_pmos_3x4_2_0 dp d_pmos_3x4_2_0 0
v_pmos_3x4_2_1 dp d_pmos_3x4_2_1 0
v_pmos_3x4_2_2 dp d_pmos_3x4_2_2 0
v_pmos_3x4_2_3 dp d_pmos_3x4_2_3 0
x_pmos_3x4 d_pmos_3x4_0_0 gp vdd d_pmos_3x4_0_1 gp vdd d_pmos_3x4_0_2 gp vdd d_pmos_3x4_0_3 gp vdd d_pmos_3x4_1_0 gp vdd d_pmos_3x4_1_1 gp vdd d_pmos_3x4_1_2 gp vdd d_pmos_3x4_1_3 gp vdd d_pmos_3x4_2_0 gp vdd d_pmos_3x4_2_1 gp vdd d_pmos_3x4_2_2 gp vdd d_pmos_3x4_2_3 gp vdd vdd pmos_3x4

* tile pmos_4x1
v_pmos_4x1_0_0 dp d_pmos_4x1_0_0 0
v_pmos_4x1_1_0 dp d_pmos_4x1_1_0 0
v_pmos_4x1_2_0 dp d_pmos_4x1_2_0 0
v_pmos_4x1_3_0 dp d_pmos_4x1_3_0 0
x_pmos_4x1 d_pmos_4x1_0_0 gp vdd d_pmos_4x1_1_0 gp vdd d_pmos_4x1_2_0 gp vdd d_pmos_4x1_3_0 gp vdd vdd pmos_4x1

* tile pmos_4x2
v_pmos_4x2_0_0 dp d_pmos_4x2_0_0 0
v_pmos_4x2_0_1 dp d_pmos_4x2_0_1 0
v_pmos_4x2_1_0 dp d_pmos_4x2_1_0 0
v_pmos_4x2_1_1 dp d_pmos_4x2_1_1 0
v_pmos_4x2_2_0 dp d_pmos_4x2_2_0 0
v_pmos_4x2_2_1 dp d_pmos_4x2_2_1 0
v_pmos_4x2_3_0 dp d_pmos_4x2_3_0 0
v_pmos_4x2_3_1 dp d_pmos_4x2_3_1 0
x_pmos_4x2 d_pmos_4x2_0_0 gp vdd d_pmos_4x2_0_1 gp vdd d_pmos_4x2_1_0 gp vdd d_pmos_4x2_1_1 gp vdd d_pmos_4x2_2_0 gp vdd d_pmos_4x2_2_1 gp vdd d_pmos_4x2_3_0 gp vdd d_pmos_4x2_3_1 gp vdd vdd pmos_4x2

* tile pmos_4x3
v_pmos_4x3_0_0 dp d_pmos_4x3_0_0 0
v_pmos_4x3_0_1 dp d_pmos_4x3_0_1 0
v_pmos_4x3_0_2 dp d_pmos_4x3_0_2 0
v_pmos_4x3_1_0 dp d_pmos_4x3_1_0 0
v_pmos_4x3_1_1 dp d_pmos_4x3_1_1 0
v_pmos_4x3_1_2 dp d_pmos_4x3_1_2 0
v_pmos_4x3_2_0 dp d_pmos_4x3_2_0 0
v_pmos_4x3_2_1 dp d_pmos_4x3_2_1 0
v_pmos_4x3_2_2 dp d_pmos_4x3_2_2 0
v_pmos_4x3_3_0 dp d_pmos_4x3_3_0 0
v_pmos_4x3_3_1 dp d_pmos_4x3_3_1 0
v_pmos_4x3_3_2 dp d_pmos_4x3_3_2 0
x_pmos_4x3 d_pmos_4x3_0_0 gp vdd d_pmos_4x3_0_1 gp vdd d_pmos_4x3_0_2 gp vdd d_pmos_4x3_1_0 gp vdd d_pmos_4x3_1_1 gp vdd d_pmos_4x3_1_2 gp vdd d_pmos_4x3_2_0 gp vdd d_pmos_4x3_2_1 gp vdd d_pmos_4x3_2_2 gp vdd d_pmos_4x3_3_0 gp vdd d_pmos_4x3_3_1 gp vdd d_pmos_4x3_3_2 gp vdd vdd pmos_4x3

* tile pmos_4x4
v_pmos_4x4_0_0 dp d_pmos_4x4_0_0 0
v_pmos_4x4_0_1 dp d_pmos_4x4_0_1 0
v_pmos_4x4_0_2 dp d_pmos_4x4_0_2 0
v_pmos_4x4_0_3 dp d_pmos_4x4_0_3 0
v_pmos_4x4_1_0 dp d_pmos_4x4_1_0 0
v_pmos_4x4_1_1 dp d_pmos_4x4_1_1 0
v_pmos_4x4_1_2 dp d_pmos_4x4_1_2 0
v_pmos_4x4_1_3 dp d_pmos_4x4_1_3 0
v_pmos_4x4_2_0 dp d_pmos_4x4_2_0 0
v_pmos_4x4_2_1 dp d_pmos_4x4_2_1 0
v_pmos_4x4_2_2 dp d_pmos_4x4_2_2 0
v_pmos_4x4_2_3 dp d_pmos_4x4_2_3 0
v_pmos_4x4_3_0 dp d_pmos_4x4_3_0 0
v_pmos_4x4_3_1 dp d_pmos_4x4_3_1 0
v_pmos_4x4_3_2 dp d_pmos_4x4_3_2 0
v_pmos_4x4_3_3 dp d_pmos_4x4_3_3 0
x_pmos_4x4 d_pmos_4x4_0_0 gp vdd d_pmos_4x4_0_1 gp vdd d_pmos_4x4_0_2 gp vdd d_pmos_4x4_0_3 gp vdd d_pmos_4x4_1_0 gp vdd d_pmos_4x4_1_1 gp vdd d_pmos_4x4_1_2 gp vdd d_pmos_4x4_1_3 gp vdd d_pmos_4x4_2_0 gp vdd d_pmos_4x4_2_1 gp vdd d_pmos_4x4_2_2 gp vdd d_pmos_4x4_2_3 gp vdd d_pmos_4x4_3_0 gp vdd d_pmos_4x4_3_1 gp vdd d_pmos_4x4_3_2 gp vdd d_pmos_4x4_3_3 gp vdd vdd pmos_4x4

.control
op
let e = abs(100 * (i(v_nmos_1x1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x2_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x2_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x3_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x3_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x3_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x4_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x4_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x4_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x4_0_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x1_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x2_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x2_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x2_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x2_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x3_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_0_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_2x4_1_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x1_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x1_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x3_2_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_0_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_1_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_2_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x4_2_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x1_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x1_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x1_3_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_3_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x2_3_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_2_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_3_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_3_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x3_3_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_0_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_0_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_1_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_1_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_2_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_2_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_3_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_3_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_3_2) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_4x4_3_3) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x2_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x2_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x3_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x3_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x3_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x4_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x4_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x4_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x4_0_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x1_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x2_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x2_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x2_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x2_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x3_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_0_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_2x4_1_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x1_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x1_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x3_2_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_0_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_1_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_2_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x4_2_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x1_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x1_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x1_3_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_3_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x2_3_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_2_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_3_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_3_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x3_3_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_0_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_0_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_1_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_1_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_2_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_2_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_3_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_3_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_3_2) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_4x4_3_3) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let i_ref0 = abs(i(vref0)) * 1e6
echo "nmos_unit_ua = $&i_ref0"
let i_ref1 = abs(i(vref1)) * 1e6
echo "pmos_unit_ua = $&i_ref1"
.endc
.end
