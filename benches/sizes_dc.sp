* sizes_dc: every unit of every tile against one kit device of the same size
* written by benches/gen_tiles_dc.py --set sizes; do not edit

* supply and bias
vdd vdd 0 {vdd}
vgn gn 0 1.65
vdn dn 0 1.65
vgp gp vdd -1.65
vdp dp vdd -1.65

* reference devices
vref0 dn dref0 0
xref0 dref0 gn 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
vref1 dp dref1 0
xref1 dref1 gp vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1
vref2 dn dref2 0
xref2 dref2 gn 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=2
vref3 dp dref3 0
xref3 dref3 gp vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=2
vref4 dn dref4 0
xref4 dref4 gn 0 0 sg13_hv_nmos w=1.005u l=0.6u ng=1
vref5 dp dref5 0
xref5 dref5 gp vdd vdd sg13_hv_pmos w=1.005u l=0.6u ng=1
vref6 dn dref6 0
xref6 dref6 gn 0 0 sg13_hv_nmos w=3.15u l=0.455u ng=3
vref7 dp dref7 0
xref7 dref7 gp vdd vdd sg13_hv_pmos w=3.15u l=0.455u ng=3
vref8 dn dref8 0
xref8 dref8 gn 0 0 sg13_hv_nmos w=5u l=10u ng=1
vref9 dp dref9 0
xref9 dref9 gp vdd vdd sg13_hv_pmos w=5u l=10u ng=1
vref10 dn dref10 0
xref10 dref10 gn 0 0 sg13_hv_nmos w=8u l=1u ng=8
vref11 dp dref11 0
xref11 dref11 gp vdd vdd sg13_hv_pmos w=8u l=1u ng=8
vref12 dn dref12 0
xref12 dref12 gn 0 0 sg13_hv_nmos w=12u l=2u ng=2
vref13 dp dref13 0
xref13 dref13 gp vdd vdd sg13_hv_pmos w=12u l=2u ng=2
vref14 dn dref14 0
xref14 dref14 gn 0 0 sg13_hv_nmos w=36u l=0.5u ng=4
vref15 dp dref15 0
xref15 dref15 gp vdd vdd sg13_hv_pmos w=36u l=0.5u ng=4
vref16 dp dref16 0
xref16 dref16 gp vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* tile nmos_1x1_w0p3_l0p45_nf1
v_nmos_1x1_w0p3_l0p45_nf1_0_0 dn d_nmos_1x1_w0p3_l0p45_nf1_0_0 0
x_nmos_1x1_w0p3_l0p45_nf1 d_nmos_1x1_w0p3_l0p45_nf1_0_0 gn 0 0 nmos_1x1_w0p3_l0p45_nf1

* tile nmos_3x2_w0p3_l0p45_nf1
v_nmos_3x2_w0p3_l0p45_nf1_0_0 dn d_nmos_3x2_w0p3_l0p45_nf1_0_0 0
v_nmos_3x2_w0p3_l0p45_nf1_0_1 dn d_nmos_3x2_w0p3_l0p45_nf1_0_1 0
v_nmos_3x2_w0p3_l0p45_nf1_1_0 dn d_nmos_3x2_w0p3_l0p45_nf1_1_0 0
v_nmos_3x2_w0p3_l0p45_nf1_1_1 dn d_nmos_3x2_w0p3_l0p45_nf1_1_1 0
v_nmos_3x2_w0p3_l0p45_nf1_2_0 dn d_nmos_3x2_w0p3_l0p45_nf1_2_0 0
v_nmos_3x2_w0p3_l0p45_nf1_2_1 dn d_nmos_3x2_w0p3_l0p45_nf1_2_1 0
x_nmos_3x2_w0p3_l0p45_nf1 d_nmos_3x2_w0p3_l0p45_nf1_0_0 gn 0 d_nmos_3x2_w0p3_l0p45_nf1_0_1 gn 0 d_nmos_3x2_w0p3_l0p45_nf1_1_0 gn 0 d_nmos_3x2_w0p3_l0p45_nf1_1_1 gn 0 d_nmos_3x2_w0p3_l0p45_nf1_2_0 gn 0 d_nmos_3x2_w0p3_l0p45_nf1_2_1 gn 0 0 nmos_3x2_w0p3_l0p45_nf1

* tile pmos_1x1_w0p3_l0p45_nf1
v_pmos_1x1_w0p3_l0p45_nf1_0_0 dp d_pmos_1x1_w0p3_l0p45_nf1_0_0 0
x_pmos_1x1_w0p3_l0p45_nf1 d_pmos_1x1_w0p3_l0p45_nf1_0_0 gp vdd vdd pmos_1x1_w0p3_l0p45_nf1

* tile pmos_3x2_w0p3_l0p45_nf1
v_pmos_3x2_w0p3_l0p45_nf1_0_0 dp d_pmos_3x2_w0p3_l0p45_nf1_0_0 0
v_pmos_3x2_w0p3_l0p45_nf1_0_1 dp d_pmos_3x2_w0p3_l0p45_nf1_0_1 0
v_pmos_3x2_w0p3_l0p45_nf1_1_0 dp d_pmos_3x2_w0p3_l0p45_nf1_1_0 0
v_pmos_3x2_w0p3_l0p45_nf1_1_1 dp d_pmos_3x2_w0p3_l0p45_nf1_1_1 0
v_pmos_3x2_w0p3_l0p45_nf1_2_0 dp d_pmos_3x2_w0p3_l0p45_nf1_2_0 0
v_pmos_3x2_w0p3_l0p45_nf1_2_1 dp d_pmos_3x2_w0p3_l0p45_nf1_2_1 0
x_pmos_3x2_w0p3_l0p45_nf1 d_pmos_3x2_w0p3_l0p45_nf1_0_0 gp vdd d_pmos_3x2_w0p3_l0p45_nf1_0_1 gp vdd d_pmos_3x2_w0p3_l0p45_nf1_1_0 gp vdd d_pmos_3x2_w0p3_l0p45_nf1_1_1 gp vdd d_pmos_3x2_w0p3_l0p45_nf1_2_0 gp vdd d_pmos_3x2_w0p3_l0p45_nf1_2_1 gp vdd vdd pmos_3x2_w0p3_l0p45_nf1

* tile nmos_1x1_w0p6_l0p45_nf2
v_nmos_1x1_w0p6_l0p45_nf2_0_0 dn d_nmos_1x1_w0p6_l0p45_nf2_0_0 0
x_nmos_1x1_w0p6_l0p45_nf2 d_nmos_1x1_w0p6_l0p45_nf2_0_0 gn 0 0 nmos_1x1_w0p6_l0p45_nf2

* tile nmos_3x2_w0p6_l0p45_nf2
v_nmos_3x2_w0p6_l0p45_nf2_0_0 dn d_nmos_3x2_w0p6_l0p45_nf2_0_0 0
v_nmos_3x2_w0p6_l0p45_nf2_0_1 dn d_nmos_3x2_w0p6_l0p45_nf2_0_1 0
v_nmos_3x2_w0p6_l0p45_nf2_1_0 dn d_nmos_3x2_w0p6_l0p45_nf2_1_0 0
v_nmos_3x2_w0p6_l0p45_nf2_1_1 dn d_nmos_3x2_w0p6_l0p45_nf2_1_1 0
v_nmos_3x2_w0p6_l0p45_nf2_2_0 dn d_nmos_3x2_w0p6_l0p45_nf2_2_0 0
v_nmos_3x2_w0p6_l0p45_nf2_2_1 dn d_nmos_3x2_w0p6_l0p45_nf2_2_1 0
x_nmos_3x2_w0p6_l0p45_nf2 d_nmos_3x2_w0p6_l0p45_nf2_0_0 gn 0 d_nmos_3x2_w0p6_l0p45_nf2_0_1 gn 0 d_nmos_3x2_w0p6_l0p45_nf2_1_0 gn 0 d_nmos_3x2_w0p6_l0p45_nf2_1_1 gn 0 d_nmos_3x2_w0p6_l0p45_nf2_2_0 gn 0 d_nmos_3x2_w0p6_l0p45_nf2_2_1 gn 0 0 nmos_3x2_w0p6_l0p45_nf2

* tile pmos_1x1_w0p6_l0p45_nf2
v_pmos_1x1_w0p6_l0p45_nf2_0_0 dp d_pmos_1x1_w0p6_l0p45_nf2_0_0 0
x_pmos_1x1_w0p6_l0p45_nf2 d_pmos_1x1_w0p6_l0p45_nf2_0_0 gp vdd vdd pmos_1x1_w0p6_l0p45_nf2

* tile pmos_3x2_w0p6_l0p45_nf2
v_pmos_3x2_w0p6_l0p45_nf2_0_0 dp d_pmos_3x2_w0p6_l0p45_nf2_0_0 0
v_pmos_3x2_w0p6_l0p45_nf2_0_1 dp d_pmos_3x2_w0p6_l0p45_nf2_0_1 0
v_pmos_3x2_w0p6_l0p45_nf2_1_0 dp d_pmos_3x2_w0p6_l0p45_nf2_1_0 0
v_pmos_3x2_w0p6_l0p45_nf2_1_1 dp d_pmos_3x2_w0p6_l0p45_nf2_1_1 0
v_pmos_3x2_w0p6_l0p45_nf2_2_0 dp d_pmos_3x2_w0p6_l0p45_nf2_2_0 0
v_pmos_3x2_w0p6_l0p45_nf2_2_1 dp d_pmos_3x2_w0p6_l0p45_nf2_2_1 0
x_pmos_3x2_w0p6_l0p45_nf2 d_pmos_3x2_w0p6_l0p45_nf2_0_0 gp vdd d_pmos_3x2_w0p6_l0p45_nf2_0_1 gp vdd d_pmos_3x2_w0p6_l0p45_nf2_1_0 gp vdd d_pmos_3x2_w0p6_l0p45_nf2_1_1 gp vdd d_pmos_3x2_w0p6_l0p45_nf2_2_0 gp vdd d_pmos_3x2_w0p6_l0p45_nf2_2_1 gp vdd vdd pmos_3x2_w0p6_l0p45_nf2

* tile nmos_1x1_w1p005_l0p6_nf1
v_nmos_1x1_w1p005_l0p6_nf1_0_0 dn d_nmos_1x1_w1p005_l0p6_nf1_0_0 0
x_nmos_1x1_w1p005_l0p6_nf1 d_nmos_1x1_w1p005_l0p6_nf1_0_0 gn 0 0 nmos_1x1_w1p005_l0p6_nf1

* tile nmos_3x2_w1p005_l0p6_nf1
v_nmos_3x2_w1p005_l0p6_nf1_0_0 dn d_nmos_3x2_w1p005_l0p6_nf1_0_0 0
v_nmos_3x2_w1p005_l0p6_nf1_0_1 dn d_nmos_3x2_w1p005_l0p6_nf1_0_1 0
v_nmos_3x2_w1p005_l0p6_nf1_1_0 dn d_nmos_3x2_w1p005_l0p6_nf1_1_0 0
v_nmos_3x2_w1p005_l0p6_nf1_1_1 dn d_nmos_3x2_w1p005_l0p6_nf1_1_1 0
v_nmos_3x2_w1p005_l0p6_nf1_2_0 dn d_nmos_3x2_w1p005_l0p6_nf1_2_0 0
v_nmos_3x2_w1p005_l0p6_nf1_2_1 dn d_nmos_3x2_w1p005_l0p6_nf1_2_1 0
x_nmos_3x2_w1p005_l0p6_nf1 d_nmos_3x2_w1p005_l0p6_nf1_0_0 gn 0 d_nmos_3x2_w1p005_l0p6_nf1_0_1 gn 0 d_nmos_3x2_w1p005_l0p6_nf1_1_0 gn 0 d_nmos_3x2_w1p005_l0p6_nf1_1_1 gn 0 d_nmos_3x2_w1p005_l0p6_nf1_2_0 gn 0 d_nmos_3x2_w1p005_l0p6_nf1_2_1 gn 0 0 nmos_3x2_w1p005_l0p6_nf1

* tile pmos_1x1_w1p005_l0p6_nf1
v_pmos_1x1_w1p005_l0p6_nf1_0_0 dp d_pmos_1x1_w1p005_l0p6_nf1_0_0 0
x_pmos_1x1_w1p005_l0p6_nf1 d_pmos_1x1_w1p005_l0p6_nf1_0_0 gp vdd vdd pmos_1x1_w1p005_l0p6_nf1

* tile pmos_3x2_w1p005_l0p6_nf1
v_pmos_3x2_w1p005_l0p6_nf1_0_0 dp d_pmos_3x2_w1p005_l0p6_nf1_0_0 0
v_pmos_3x2_w1p005_l0p6_nf1_0_1 dp d_pmos_3x2_w1p005_l0p6_nf1_0_1 0
v_pmos_3x2_w1p005_l0p6_nf1_1_0 dp d_pmos_3x2_w1p005_l0p6_nf1_1_0 0
v_pmos_3x2_w1p005_l0p6_nf1_1_1 dp d_pmos_3x2_w1p005_l0p6_nf1_1_1 0
v_pmos_3x2_w1p005_l0p6_nf1_2_0 dp d_pmos_3x2_w1p005_l0p6_nf1_2_0 0
v_pmos_3x2_w1p005_l0p6_nf1_2_1 dp d_pmos_3x2_w1p005_l0p6_nf1_2_1 0
x_pmos_3x2_w1p005_l0p6_nf1 d_pmos_3x2_w1p005_l0p6_nf1_0_0 gp vdd d_pmos_3x2_w1p005_l0p6_nf1_0_1 gp vdd d_pmos_3x2_w1p005_l0p6_nf1_1_0 gp vdd d_pmos_3x2_w1p005_l0p6_nf1_1_1 gp vdd d_pmos_3x2_w1p005_l0p6_nf1_2_0 gp vdd d_pmos_3x2_w1p005_l0p6_nf1_2_1 gp vdd vdd pmos_3x2_w1p005_l0p6_nf1

* tile nmos_1x1_w3p15_l0p455_nf3
v_nmos_1x1_w3p15_l0p455_nf3_0_0 dn d_nmos_1x1_w3p15_l0p455_nf3_0_0 0
x_nmos_1x1_w3p15_l0p455_nf3 d_nmos_1x1_w3p15_l0p455_nf3_0_0 gn 0 0 nmos_1x1_w3p15_l0p455_nf3

* tile nmos_3x2_w3p15_l0p455_nf3
v_nmos_3x2_w3p15_l0p455_nf3_0_0 dn d_nmos_3x2_w3p15_l0p455_nf3_0_0 0
v_nmos_3x2_w3p15_l0p455_nf3_0_1 dn d_nmos_3x2_w3p15_l0p455_nf3_0_1 0
v_nmos_3x2_w3p15_l0p455_nf3_1_0 dn d_nmos_3x2_w3p15_l0p455_nf3_1_0 0
v_nmos_3x2_w3p15_l0p455_nf3_1_1 dn d_nmos_3x2_w3p15_l0p455_nf3_1_1 0
v_nmos_3x2_w3p15_l0p455_nf3_2_0 dn d_nmos_3x2_w3p15_l0p455_nf3_2_0 0
v_nmos_3x2_w3p15_l0p455_nf3_2_1 dn d_nmos_3x2_w3p15_l0p455_nf3_2_1 0
x_nmos_3x2_w3p15_l0p455_nf3 d_nmos_3x2_w3p15_l0p455_nf3_0_0 gn 0 d_nmos_3x2_w3p15_l0p455_nf3_0_1 gn 0 d_nmos_3x2_w3p15_l0p455_nf3_1_0 gn 0 d_nmos_3x2_w3p15_l0p455_nf3_1_1 gn 0 d_nmos_3x2_w3p15_l0p455_nf3_2_0 gn 0 d_nmos_3x2_w3p15_l0p455_nf3_2_1 gn 0 0 nmos_3x2_w3p15_l0p455_nf3

* tile pmos_1x1_w3p15_l0p455_nf3
v_pmos_1x1_w3p15_l0p455_nf3_0_0 dp d_pmos_1x1_w3p15_l0p455_nf3_0_0 0
x_pmos_1x1_w3p15_l0p455_nf3 d_pmos_1x1_w3p15_l0p455_nf3_0_0 gp vdd vdd pmos_1x1_w3p15_l0p455_nf3

* tile pmos_3x2_w3p15_l0p455_nf3
v_pmos_3x2_w3p15_l0p455_nf3_0_0 dp d_pmos_3x2_w3p15_l0p455_nf3_0_0 0
v_pmos_3x2_w3p15_l0p455_nf3_0_1 dp d_pmos_3x2_w3p15_l0p455_nf3_0_1 0
v_pmos_3x2_w3p15_l0p455_nf3_1_0 dp d_pmos_3x2_w3p15_l0p455_nf3_1_0 0
v_pmos_3x2_w3p15_l0p455_nf3_1_1 dp d_pmos_3x2_w3p15_l0p455_nf3_1_1 0
v_pmos_3x2_w3p15_l0p455_nf3_2_0 dp d_pmos_3x2_w3p15_l0p455_nf3_2_0 0
v_pmos_3x2_w3p15_l0p455_nf3_2_1 dp d_pmos_3x2_w3p15_l0p455_nf3_2_1 0
x_pmos_3x2_w3p15_l0p455_nf3 d_pmos_3x2_w3p15_l0p455_nf3_0_0 gp vdd d_pmos_3x2_w3p15_l0p455_nf3_0_1 gp vdd d_pmos_3x2_w3p15_l0p455_nf3_1_0 gp vdd d_pmos_3x2_w3p15_l0p455_nf3_1_1 gp vdd d_pmos_3x2_w3p15_l0p455_nf3_2_0 gp vdd d_pmos_3x2_w3p15_l0p455_nf3_2_1 gp vdd vdd pmos_3x2_w3p15_l0p455_nf3

* tile nmos_1x1_w5_l10_nf1
v_nmos_1x1_w5_l10_nf1_0_0 dn d_nmos_1x1_w5_l10_nf1_0_0 0
x_nmos_1x1_w5_l10_nf1 d_nmos_1x1_w5_l10_nf1_0_0 gn 0 0 nmos_1x1_w5_l10_nf1

* tile nmos_3x2_w5_l10_nf1
v_nmos_3x2_w5_l10_nf1_0_0 dn d_nmos_3x2_w5_l10_nf1_0_0 0
v_nmos_3x2_w5_l10_nf1_0_1 dn d_nmos_3x2_w5_l10_nf1_0_1 0
v_nmos_3x2_w5_l10_nf1_1_0 dn d_nmos_3x2_w5_l10_nf1_1_0 0
v_nmos_3x2_w5_l10_nf1_1_1 dn d_nmos_3x2_w5_l10_nf1_1_1 0
v_nmos_3x2_w5_l10_nf1_2_0 dn d_nmos_3x2_w5_l10_nf1_2_0 0
v_nmos_3x2_w5_l10_nf1_2_1 dn d_nmos_3x2_w5_l10_nf1_2_1 0
x_nmos_3x2_w5_l10_nf1 d_nmos_3x2_w5_l10_nf1_0_0 gn 0 d_nmos_3x2_w5_l10_nf1_0_1 gn 0 d_nmos_3x2_w5_l10_nf1_1_0 gn 0 d_nmos_3x2_w5_l10_nf1_1_1 gn 0 d_nmos_3x2_w5_l10_nf1_2_0 gn 0 d_nmos_3x2_w5_l10_nf1_2_1 gn 0 0 nmos_3x2_w5_l10_nf1

* tile pmos_1x1_w5_l10_nf1
v_pmos_1x1_w5_l10_nf1_0_0 dp d_pmos_1x1_w5_l10_nf1_0_0 0
x_pmos_1x1_w5_l10_nf1 d_pmos_1x1_w5_l10_nf1_0_0 gp vdd vdd pmos_1x1_w5_l10_nf1

* tile pmos_3x2_w5_l10_nf1
v_pmos_3x2_w5_l10_nf1_0_0 dp d_pmos_3x2_w5_l10_nf1_0_0 0
v_pmos_3x2_w5_l10_nf1_0_1 dp d_pmos_3x2_w5_l10_nf1_0_1 0
v_pmos_3x2_w5_l10_nf1_1_0 dp d_pmos_3x2_w5_l10_nf1_1_0 0
v_pmos_3x2_w5_l10_nf1_1_1 dp d_pmos_3x2_w5_l10_nf1_1_1 0
v_pmos_3x2_w5_l10_nf1_2_0 dp d_pmos_3x2_w5_l10_nf1_2_0 0
v_pmos_3x2_w5_l10_nf1_2_1 dp d_pmos_3x2_w5_l10_nf1_2_1 0
x_pmos_3x2_w5_l10_nf1 d_pmos_3x2_w5_l10_nf1_0_0 gp vdd d_pmos_3x2_w5_l10_nf1_0_1 gp vdd d_pmos_3x2_w5_l10_nf1_1_0 gp vdd d_pmos_3x2_w5_l10_nf1_1_1 gp vdd d_pmos_3x2_w5_l10_nf1_2_0 gp vdd d_pmos_3x2_w5_l10_nf1_2_1 gp vdd vdd pmos_3x2_w5_l10_nf1

* tile nmos_1x1_w8_l1_nf8
v_nmos_1x1_w8_l1_nf8_0_0 dn d_nmos_1x1_w8_l1_nf8_0_0 0
x_nmos_1x1_w8_l1_nf8 d_nmos_1x1_w8_l1_nf8_0_0 gn 0 0 nmos_1x1_w8_l1_nf8

* tile nmos_3x2_w8_l1_nf8
v_nmos_3x2_w8_l1_nf8_0_0 dn d_nmos_3x2_w8_l1_nf8_0_0 0
v_nmos_3x2_w8_l1_nf8_0_1 dn d_nmos_3x2_w8_l1_nf8_0_1 0
v_nmos_3x2_w8_l1_nf8_1_0 dn d_nmos_3x2_w8_l1_nf8_1_0 0
v_nmos_3x2_w8_l1_nf8_1_1 dn d_nmos_3x2_w8_l1_nf8_1_1 0
v_nmos_3x2_w8_l1_nf8_2_0 dn d_nmos_3x2_w8_l1_nf8_2_0 0
v_nmos_3x2_w8_l1_nf8_2_1 dn d_nmos_3x2_w8_l1_nf8_2_1 0
x_nmos_3x2_w8_l1_nf8 d_nmos_3x2_w8_l1_nf8_0_0 gn 0 d_nmos_3x2_w8_l1_nf8_0_1 gn 0 d_nmos_3x2_w8_l1_nf8_1_0 gn 0 d_nmos_3x2_w8_l1_nf8_1_1 gn 0 d_nmos_3x2_w8_l1_nf8_2_0 gn 0 d_nmos_3x2_w8_l1_nf8_2_1 gn 0 0 nmos_3x2_w8_l1_nf8

* tile pmos_1x1_w8_l1_nf8
v_pmos_1x1_w8_l1_nf8_0_0 dp d_pmos_1x1_w8_l1_nf8_0_0 0
x_pmos_1x1_w8_l1_nf8 d_pmos_1x1_w8_l1_nf8_0_0 gp vdd vdd pmos_1x1_w8_l1_nf8

* tile pmos_3x2_w8_l1_nf8
v_pmos_3x2_w8_l1_nf8_0_0 dp d_pmos_3x2_w8_l1_nf8_0_0 0
v_pmos_3x2_w8_l1_nf8_0_1 dp d_pmos_3x2_w8_l1_nf8_0_1 0
v_pmos_3x2_w8_l1_nf8_1_0 dp d_pmos_3x2_w8_l1_nf8_1_0 0
v_pmos_3x2_w8_l1_nf8_1_1 dp d_pmos_3x2_w8_l1_nf8_1_1 0
v_pmos_3x2_w8_l1_nf8_2_0 dp d_pmos_3x2_w8_l1_nf8_2_0 0
v_pmos_3x2_w8_l1_nf8_2_1 dp d_pmos_3x2_w8_l1_nf8_2_1 0
x_pmos_3x2_w8_l1_nf8 d_pmos_3x2_w8_l1_nf8_0_0 gp vdd d_pmos_3x2_w8_l1_nf8_0_1 gp vdd d_pmos_3x2_w8_l1_nf8_1_0 gp vdd d_pmos_3x2_w8_l1_nf8_1_1 gp vdd d_pmos_3x2_w8_l1_nf8_2_0 gp vdd d_pmos_3x2_w8_l1_nf8_2_1 gp vdd vdd pmos_3x2_w8_l1_nf8

* tile nmos_1x1_w12_l2_nf2
v_nmos_1x1_w12_l2_nf2_0_0 dn d_nmos_1x1_w12_l2_nf2_0_0 0
x_nmos_1x1_w12_l2_nf2 d_nmos_1x1_w12_l2_nf2_0_0 gn 0 0 nmos_1x1_w12_l2_nf2

* tile nmos_3x2_w12_l2_nf2
v_nmos_3x2_w12_l2_nf2_0_0 dn d_nmos_3x2_w12_l2_nf2_0_0 0
v_nmos_3x2_w12_l2_nf2_0_1 dn d_nmos_3x2_w12_l2_nf2_0_1 0
v_nmos_3x2_w12_l2_nf2_1_0 dn d_nmos_3x2_w12_l2_nf2_1_0 0
v_nmos_3x2_w12_l2_nf2_1_1 dn d_nmos_3x2_w12_l2_nf2_1_1 0
v_nmos_3x2_w12_l2_nf2_2_0 dn d_nmos_3x2_w12_l2_nf2_2_0 0
v_nmos_3x2_w12_l2_nf2_2_1 dn d_nmos_3x2_w12_l2_nf2_2_1 0
x_nmos_3x2_w12_l2_nf2 d_nmos_3x2_w12_l2_nf2_0_0 gn 0 d_nmos_3x2_w12_l2_nf2_0_1 gn 0 d_nmos_3x2_w12_l2_nf2_1_0 gn 0 d_nmos_3x2_w12_l2_nf2_1_1 gn 0 d_nmos_3x2_w12_l2_nf2_2_0 gn 0 d_nmos_3x2_w12_l2_nf2_2_1 gn 0 0 nmos_3x2_w12_l2_nf2

* tile pmos_1x1_w12_l2_nf2
v_pmos_1x1_w12_l2_nf2_0_0 dp d_pmos_1x1_w12_l2_nf2_0_0 0
x_pmos_1x1_w12_l2_nf2 d_pmos_1x1_w12_l2_nf2_0_0 gp vdd vdd pmos_1x1_w12_l2_nf2

* tile pmos_3x2_w12_l2_nf2
v_pmos_3x2_w12_l2_nf2_0_0 dp d_pmos_3x2_w12_l2_nf2_0_0 0
v_pmos_3x2_w12_l2_nf2_0_1 dp d_pmos_3x2_w12_l2_nf2_0_1 0
v_pmos_3x2_w12_l2_nf2_1_0 dp d_pmos_3x2_w12_l2_nf2_1_0 0
v_pmos_3x2_w12_l2_nf2_1_1 dp d_pmos_3x2_w12_l2_nf2_1_1 0
v_pmos_3x2_w12_l2_nf2_2_0 dp d_pmos_3x2_w12_l2_nf2_2_0 0
v_pmos_3x2_w12_l2_nf2_2_1 dp d_pmos_3x2_w12_l2_nf2_2_1 0
x_pmos_3x2_w12_l2_nf2 d_pmos_3x2_w12_l2_nf2_0_0 gp vdd d_pmos_3x2_w12_l2_nf2_0_1 gp vdd d_pmos_3x2_w12_l2_nf2_1_0 gp vdd d_pmos_3x2_w12_l2_nf2_1_1 gp vdd d_pmos_3x2_w12_l2_nf2_2_0 gp vdd d_pmos_3x2_w12_l2_nf2_2_1 gp vdd vdd pmos_3x2_w12_l2_nf2

* tile nmos_1x1_w36_l0p5_nf4
v_nmos_1x1_w36_l0p5_nf4_0_0 dn d_nmos_1x1_w36_l0p5_nf4_0_0 0
x_nmos_1x1_w36_l0p5_nf4 d_nmos_1x1_w36_l0p5_nf4_0_0 gn 0 0 nmos_1x1_w36_l0p5_nf4

* tile nmos_3x2_w36_l0p5_nf4
v_nmos_3x2_w36_l0p5_nf4_0_0 dn d_nmos_3x2_w36_l0p5_nf4_0_0 0
v_nmos_3x2_w36_l0p5_nf4_0_1 dn d_nmos_3x2_w36_l0p5_nf4_0_1 0
v_nmos_3x2_w36_l0p5_nf4_1_0 dn d_nmos_3x2_w36_l0p5_nf4_1_0 0
v_nmos_3x2_w36_l0p5_nf4_1_1 dn d_nmos_3x2_w36_l0p5_nf4_1_1 0
v_nmos_3x2_w36_l0p5_nf4_2_0 dn d_nmos_3x2_w36_l0p5_nf4_2_0 0
v_nmos_3x2_w36_l0p5_nf4_2_1 dn d_nmos_3x2_w36_l0p5_nf4_2_1 0
x_nmos_3x2_w36_l0p5_nf4 d_nmos_3x2_w36_l0p5_nf4_0_0 gn 0 d_nmos_3x2_w36_l0p5_nf4_0_1 gn 0 d_nmos_3x2_w36_l0p5_nf4_1_0 gn 0 d_nmos_3x2_w36_l0p5_nf4_1_1 gn 0 d_nmos_3x2_w36_l0p5_nf4_2_0 gn 0 d_nmos_3x2_w36_l0p5_nf4_2_1 gn 0 0 nmos_3x2_w36_l0p5_nf4

* tile pmos_1x1_w36_l0p5_nf4
v_pmos_1x1_w36_l0p5_nf4_0_0 dp d_pmos_1x1_w36_l0p5_nf4_0_0 0
x_pmos_1x1_w36_l0p5_nf4 d_pmos_1x1_w36_l0p5_nf4_0_0 gp vdd vdd pmos_1x1_w36_l0p5_nf4

* tile pmos_3x2_w36_l0p5_nf4
v_pmos_3x2_w36_l0p5_nf4_0_0 dp d_pmos_3x2_w36_l0p5_nf4_0_0 0
v_pmos_3x2_w36_l0p5_nf4_0_1 dp d_pmos_3x2_w36_l0p5_nf4_0_1 0
v_pmos_3x2_w36_l0p5_nf4_1_0 dp d_pmos_3x2_w36_l0p5_nf4_1_0 0
v_pmos_3x2_w36_l0p5_nf4_1_1 dp d_pmos_3x2_w36_l0p5_nf4_1_1 0
v_pmos_3x2_w36_l0p5_nf4_2_0 dp d_pmos_3x2_w36_l0p5_nf4_2_0 0
v_pmos_3x2_w36_l0p5_nf4_2_1 dp d_pmos_3x2_w36_l0p5_nf4_2_1 0
x_pmos_3x2_w36_l0p5_nf4 d_pmos_3x2_w36_l0p5_nf4_0_0 gp vdd d_pmos_3x2_w36_l0p5_nf4_0_1 gp vdd d_pmos_3x2_w36_l0p5_nf4_1_0 gp vdd d_pmos_3x2_w36_l0p5_nf4_1_1 gp vdd d_pmos_3x2_w36_l0p5_nf4_2_0 gp vdd d_pmos_3x2_w36_l0p5_nf4_2_1 gp vdd vdd pmos_3x2_w36_l0p5_nf4

* tile pmos_1x1_w0p3_l0p4_nf1
v_pmos_1x1_w0p3_l0p4_nf1_0_0 dp d_pmos_1x1_w0p3_l0p4_nf1_0_0 0
x_pmos_1x1_w0p3_l0p4_nf1 d_pmos_1x1_w0p3_l0p4_nf1_0_0 gp vdd vdd pmos_1x1_w0p3_l0p4_nf1

* tile pmos_3x2_w0p3_l0p4_nf1
v_pmos_3x2_w0p3_l0p4_nf1_0_0 dp d_pmos_3x2_w0p3_l0p4_nf1_0_0 0
v_pmos_3x2_w0p3_l0p4_nf1_0_1 dp d_pmos_3x2_w0p3_l0p4_nf1_0_1 0
v_pmos_3x2_w0p3_l0p4_nf1_1_0 dp d_pmos_3x2_w0p3_l0p4_nf1_1_0 0
v_pmos_3x2_w0p3_l0p4_nf1_1_1 dp d_pmos_3x2_w0p3_l0p4_nf1_1_1 0
v_pmos_3x2_w0p3_l0p4_nf1_2_0 dp d_pmos_3x2_w0p3_l0p4_nf1_2_0 0
v_pmos_3x2_w0p3_l0p4_nf1_2_1 dp d_pmos_3x2_w0p3_l0p4_nf1_2_1 0
x_pmos_3x2_w0p3_l0p4_nf1 d_pmos_3x2_w0p3_l0p4_nf1_0_0 gp vdd d_pmos_3x2_w0p3_l0p4_nf1_0_1 gp vdd d_pmos_3x2_w0p3_l0p4_nf1_1_0 gp vdd d_pmos_3x2_w0p3_l0p4_nf1_1_1 gp vdd d_pmos_3x2_w0p3_l0p4_nf1_2_0 gp vdd d_pmos_3x2_w0p3_l0p4_nf1_2_1 gp vdd vdd pmos_3x2_w0p3_l0p4_nf1

.control
op
let e = abs(100 * (i(v_nmos_1x1_w0p3_l0p45_nf1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_0_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_0_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_1_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_1_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_2_0) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p3_l0p45_nf1_2_1) / i(vref0) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w0p3_l0p45_nf1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_0_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_0_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_1_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_1_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_2_0) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p45_nf1_2_1) / i(vref1) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w0p6_l0p45_nf2_0_0) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_0_0) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_0_1) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_1_0) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_1_1) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_2_0) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w0p6_l0p45_nf2_2_1) / i(vref2) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w0p6_l0p45_nf2_0_0) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_0_0) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_0_1) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_1_0) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_1_1) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_2_0) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p6_l0p45_nf2_2_1) / i(vref3) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w1p005_l0p6_nf1_0_0) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_0_0) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_0_1) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_1_0) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_1_1) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_2_0) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w1p005_l0p6_nf1_2_1) / i(vref4) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w1p005_l0p6_nf1_0_0) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_0_0) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_0_1) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_1_0) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_1_1) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_2_0) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w1p005_l0p6_nf1_2_1) / i(vref5) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w3p15_l0p455_nf3_0_0) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_0_0) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_0_1) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_1_0) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_1_1) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_2_0) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w3p15_l0p455_nf3_2_1) / i(vref6) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w3p15_l0p455_nf3_0_0) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_0_0) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_0_1) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_1_0) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_1_1) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_2_0) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w3p15_l0p455_nf3_2_1) / i(vref7) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w5_l10_nf1_0_0) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_0_0) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_0_1) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_1_0) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_1_1) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_2_0) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w5_l10_nf1_2_1) / i(vref8) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w5_l10_nf1_0_0) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_0_0) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_0_1) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_1_0) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_1_1) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_2_0) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w5_l10_nf1_2_1) / i(vref9) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w8_l1_nf8_0_0) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_0_0) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_0_1) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_1_0) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_1_1) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_2_0) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w8_l1_nf8_2_1) / i(vref10) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w8_l1_nf8_0_0) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_0_0) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_0_1) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_1_0) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_1_1) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_2_0) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w8_l1_nf8_2_1) / i(vref11) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w12_l2_nf2_0_0) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_0_0) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_0_1) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_1_0) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_1_1) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_2_0) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w12_l2_nf2_2_1) / i(vref12) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w12_l2_nf2_0_0) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_0_0) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_0_1) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_1_0) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_1_1) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_2_0) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w12_l2_nf2_2_1) / i(vref13) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_1x1_w36_l0p5_nf4_0_0) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_0_0) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_0_1) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_1_0) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_1_1) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_2_0) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_nmos_3x2_w36_l0p5_nf4_2_1) / i(vref14) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w36_l0p5_nf4_0_0) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_0_0) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_0_1) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_1_0) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_1_1) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_2_0) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w36_l0p5_nf4_2_1) / i(vref15) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_1x1_w0p3_l0p4_nf1_0_0) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_0_0) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_0_1) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_1_0) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_1_1) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_2_0) / i(vref16) - 1))
echo "unit_error_pct = $&e"
let e = abs(100 * (i(v_pmos_3x2_w0p3_l0p4_nf1_2_1) / i(vref16) - 1))
echo "unit_error_pct = $&e"
.endc
.end
