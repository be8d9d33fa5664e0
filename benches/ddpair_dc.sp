* ddpair_dc: transconductance of each pair of every DD pair tile, with the drains held and each pair biased from its own tail
* written by benches/gen_ddpair_dc.py --deck ddpair_dc; do not edit

vdd vdd 0 {vdd}
vcm cm 0 1.65
vdrain drain 0 {vdd - 0.8}
vdm dm 0 0

* tile ddpair_1x1, pair 1
e_ddpair_1x1_1_p gp_ddpair_1x1_1 cm dm 0 0.5
e_ddpair_1x1_1_n gn_ddpair_1x1_1 cm dm 0 -0.5
v_ddpair_1x1_1_p drain dp_ddpair_1x1_1 0
v_ddpair_1x1_1_n drain dn_ddpair_1x1_1 0
i_ddpair_1x1_1_1 s1_ddpair_1x1_1 0 40u
i_ddpair_1x1_1_2 s2_ddpair_1x1_1 0 0u
i_ddpair_1x1_1_3 s3_ddpair_1x1_1 0 0u
x_ddpair_1x1_1 gp_ddpair_1x1_1 gn_ddpair_1x1_1 cm cm cm cm dp_ddpair_1x1_1 dn_ddpair_1x1_1 s1_ddpair_1x1_1 s2_ddpair_1x1_1 s3_ddpair_1x1_1 0 ddpair_1x1

* tile ddpair_1x1, pair 2
e_ddpair_1x1_2_p gp_ddpair_1x1_2 cm dm 0 0.5
e_ddpair_1x1_2_n gn_ddpair_1x1_2 cm dm 0 -0.5
v_ddpair_1x1_2_p drain dp_ddpair_1x1_2 0
v_ddpair_1x1_2_n drain dn_ddpair_1x1_2 0
i_ddpair_1x1_2_1 s1_ddpair_1x1_2 0 0u
i_ddpair_1x1_2_2 s2_ddpair_1x1_2 0 40u
i_ddpair_1x1_2_3 s3_ddpair_1x1_2 0 0u
x_ddpair_1x1_2 cm cm gp_ddpair_1x1_2 gn_ddpair_1x1_2 cm cm dp_ddpair_1x1_2 dn_ddpair_1x1_2 s1_ddpair_1x1_2 s2_ddpair_1x1_2 s3_ddpair_1x1_2 0 ddpair_1x1

* tile ddpair_1x1, pair 3
e_ddpair_1x1_3_p gp_ddpair_1x1_3 cm dm 0 0.5
e_ddpair_1x1_3_n gn_ddpair_1x1_3 cm dm 0 -0.5
v_ddpair_1x1_3_p drain dp_ddpair_1x1_3 0
v_ddpair_1x1_3_n drain dn_ddpair_1x1_3 0
i_ddpair_1x1_3_1 s1_ddpair_1x1_3 0 0u
i_ddpair_1x1_3_2 s2_ddpair_1x1_3 0 0u
i_ddpair_1x1_3_3 s3_ddpair_1x1_3 0 40u
x_ddpair_1x1_3 cm cm cm cm gp_ddpair_1x1_3 gn_ddpair_1x1_3 dp_ddpair_1x1_3 dn_ddpair_1x1_3 s1_ddpair_1x1_3 s2_ddpair_1x1_3 s3_ddpair_1x1_3 0 ddpair_1x1

* tile ddpair_1x2, pair 1
e_ddpair_1x2_1_p gp_ddpair_1x2_1 cm dm 0 0.5
e_ddpair_1x2_1_n gn_ddpair_1x2_1 cm dm 0 -0.5
v_ddpair_1x2_1_p drain dp_ddpair_1x2_1 0
v_ddpair_1x2_1_n drain dn_ddpair_1x2_1 0
i_ddpair_1x2_1_1 s1_ddpair_1x2_1 0 80u
i_ddpair_1x2_1_2 s2_ddpair_1x2_1 0 0u
i_ddpair_1x2_1_3 s3_ddpair_1x2_1 0 0u
x_ddpair_1x2_1 gp_ddpair_1x2_1 gn_ddpair_1x2_1 cm cm cm cm dp_ddpair_1x2_1 dn_ddpair_1x2_1 s1_ddpair_1x2_1 s2_ddpair_1x2_1 s3_ddpair_1x2_1 0 ddpair_1x2

* tile ddpair_1x2, pair 2
e_ddpair_1x2_2_p gp_ddpair_1x2_2 cm dm 0 0.5
e_ddpair_1x2_2_n gn_ddpair_1x2_2 cm dm 0 -0.5
v_ddpair_1x2_2_p drain dp_ddpair_1x2_2 0
v_ddpair_1x2_2_n drain dn_ddpair_1x2_2 0
i_ddpair_1x2_2_1 s1_ddpair_1x2_2 0 0u
i_ddpair_1x2_2_2 s2_ddpair_1x2_2 0 80u
i_ddpair_1x2_2_3 s3_ddpair_1x2_2 0 0u
x_ddpair_1x2_2 cm cm gp_ddpair_1x2_2 gn_ddpair_1x2_2 cm cm dp_ddpair_1x2_2 dn_ddpair_1x2_2 s1_ddpair_1x2_2 s2_ddpair_1x2_2 s3_ddpair_1x2_2 0 ddpair_1x2

* tile ddpair_1x2, pair 3
e_ddpair_1x2_3_p gp_ddpair_1x2_3 cm dm 0 0.5
e_ddpair_1x2_3_n gn_ddpair_1x2_3 cm dm 0 -0.5
v_ddpair_1x2_3_p drain dp_ddpair_1x2_3 0
v_ddpair_1x2_3_n drain dn_ddpair_1x2_3 0
i_ddpair_1x2_3_1 s1_ddpair_1x2_3 0 0u
i_ddpair_1x2_3_2 s2_ddpair_1x2_3 0 0u
i_ddpair_1x2_3_3 s3_ddpair_1x2_3 0 80u
x_ddpair_1x2_3 cm cm cm cm gp_ddpair_1x2_3 gn_ddpair_1x2_3 dp_ddpair_1x2_3 dn_ddpair_1x2_3 s1_ddpair_1x2_3 s2_ddpair_1x2_3 s3_ddpair_1x2_3 0 ddpair_1x2

* tile ddpair_1x3, pair 1
e_ddpair_1x3_1_p gp_ddpair_1x3_1 cm dm 0 0.5
e_ddpair_1x3_1_n gn_ddpair_1x3_1 cm dm 0 -0.5
v_ddpair_1x3_1_p drain dp_ddpair_1x3_1 0
v_ddpair_1x3_1_n drain dn_ddpair_1x3_1 0
i_ddpair_1x3_1_1 s1_ddpair_1x3_1 0 120u
i_ddpair_1x3_1_2 s2_ddpair_1x3_1 0 0u
i_ddpair_1x3_1_3 s3_ddpair_1x3_1 0 0u
x_ddpair_1x3_1 gp_ddpair_1x3_1 gn_ddpair_1x3_1 cm cm cm cm dp_ddpair_1x3_1 dn_ddpair_1x3_1 s1_ddpair_1x3_1 s2_ddpair_1x3_1 s3_ddpair_1x3_1 0 ddpair_1x3

* tile ddpair_1x3, pair 2
e_ddpair_1x3_2_p gp_ddpair_1x3_2 cm dm 0 0.5
e_ddpair_1x3_2_n gn_ddpair_1x3_2 cm dm 0 -0.5
v_ddpair_1x3_2_p drain dp_ddpair_1x3_2 0
v_ddpair_1x3_2_n drain dn_ddpair_1x3_2 0
i_ddpair_1x3_2_1 s1_ddpair_1x3_2 0 0u
i_ddpair_1x3_2_2 s2_ddpair_1x3_2 0 120u
i_ddpair_1x3_2_3 s3_ddpair_1x3_2 0 0u
x_ddpair_1x3_2 cm cm gp_ddpair_1x3_2 gn_ddpair_1x3_2 cm cm dp_ddpair_1x3_2 dn_ddpair_1x3_2 s1_ddpair_1x3_2 s2_ddpair_1x3_2 s3_ddpair_1x3_2 0 ddpair_1x3

* tile ddpair_1x3, pair 3
e_ddpair_1x3_3_p gp_ddpair_1x3_3 cm dm 0 0.5
e_ddpair_1x3_3_n gn_ddpair_1x3_3 cm dm 0 -0.5
v_ddpair_1x3_3_p drain dp_ddpair_1x3_3 0
v_ddpair_1x3_3_n drain dn_ddpair_1x3_3 0
i_ddpair_1x3_3_1 s1_ddpair_1x3_3 0 0u
i_ddpair_1x3_3_2 s2_ddpair_1x3_3 0 0u
i_ddpair_1x3_3_3 s3_ddpair_1x3_3 0 120u
x_ddpair_1x3_3 cm cm cm cm gp_ddpair_1x3_3 gn_ddpair_1x3_3 dp_ddpair_1x3_3 dn_ddpair_1x3_3 s1_ddpair_1x3_3 s2_ddpair_1x3_3 s3_ddpair_1x3_3 0 ddpair_1x3

* tile ddpair_1x4, pair 1
e_ddpair_1x4_1_p gp_ddpair_1x4_1 cm dm 0 0.5
e_ddpair_1x4_1_n gn_ddpair_1x4_1 cm dm 0 -0.5
v_ddpair_1x4_1_p drain dp_ddpair_1x4_1 0
v_ddpair_1x4_1_n drain dn_ddpair_1x4_1 0
i_ddpair_1x4_1_1 s1_ddpair_1x4_1 0 160u
i_ddpair_1x4_1_2 s2_ddpair_1x4_1 0 0u
i_ddpair_1x4_1_3 s3_ddpair_1x4_1 0 0u
x_ddpair_1x4_1 gp_ddpair_1x4_1 gn_ddpair_1x4_1 cm cm cm cm dp_ddpair_1x4_1 dn_ddpair_1x4_1 s1_ddpair_1x4_1 s2_ddpair_1x4_1 s3_ddpair_1x4_1 0 ddpair_1x4

* tile ddpair_1x4, pair 2
e_ddpair_1x4_2_p gp_ddpair_1x4_2 cm dm 0 0.5
e_ddpair_1x4_2_n gn_ddpair_1x4_2 cm dm 0 -0.5
v_ddpair_1x4_2_p drain dp_ddpair_1x4_2 0
v_ddpair_1x4_2_n drain dn_ddpair_1x4_2 0
i_ddpair_1x4_2_1 s1_ddpair_1x4_2 0 0u
i_ddpair_1x4_2_2 s2_ddpair_1x4_2 0 160u
i_ddpair_1x4_2_3 s3_ddpair_1x4_2 0 0u
x_ddpair_1x4_2 cm cm gp_ddpair_1x4_2 gn_ddpair_1x4_2 cm cm dp_ddpair_1x4_2 dn_ddpair_1x4_2 s1_ddpair_1x4_2 s2_ddpair_1x4_2 s3_ddpair_1x4_2 0 ddpair_1x4

* tile ddpair_1x4, pair 3
e_ddpair_1x4_3_p gp_ddpair_1x4_3 cm dm 0 0.5
e_ddpair_1x4_3_n gn_ddpair_1x4_3 cm dm 0 -0.5
v_ddpair_1x4_3_p drain dp_ddpair_1x4_3 0
v_ddpair_1x4_3_n drain dn_ddpair_1x4_3 0
i_ddpair_1x4_3_1 s1_ddpair_1x4_3 0 0u
i_ddpair_1x4_3_2 s2_ddpair_1x4_3 0 0u
i_ddpair_1x4_3_3 s3_ddpair_1x4_3 0 160u
x_ddpair_1x4_3 cm cm cm cm gp_ddpair_1x4_3 gn_ddpair_1x4_3 dp_ddpair_1x4_3 dn_ddpair_1x4_3 s1_ddpair_1x4_3 s2_ddpair_1x4_3 s3_ddpair_1x4_3 0 ddpair_1x4

* tile ddpair_2x1, pair 1
e_ddpair_2x1_1_p gp_ddpair_2x1_1 cm dm 0 0.5
e_ddpair_2x1_1_n gn_ddpair_2x1_1 cm dm 0 -0.5
v_ddpair_2x1_1_p drain dp_ddpair_2x1_1 0
v_ddpair_2x1_1_n drain dn_ddpair_2x1_1 0
i_ddpair_2x1_1_1 s1_ddpair_2x1_1 0 80u
i_ddpair_2x1_1_2 s2_ddpair_2x1_1 0 0u
i_ddpair_2x1_1_3 s3_ddpair_2x1_1 0 0u
x_ddpair_2x1_1 gp_ddpair_2x1_1 gn_ddpair_2x1_1 cm cm cm cm dp_ddpair_2x1_1 dn_ddpair_2x1_1 s1_ddpair_2x1_1 s2_ddpair_2x1_1 s3_ddpair_2x1_1 0 ddpair_2x1

* tile ddpair_2x1, pair 2
e_ddpair_2x1_2_p gp_ddpair_2x1_2 cm dm 0 0.5
e_ddpair_2x1_2_n gn_ddpair_2x1_2 cm dm 0 -0.5
v_ddpair_2x1_2_p drain dp_ddpair_2x1_2 0
v_ddpair_2x1_2_n drain dn_ddpair_2x1_2 0
i_ddpair_2x1_2_1 s1_ddpair_2x1_2 0 0u
i_ddpair_2x1_2_2 s2_ddpair_2x1_2 0 80u
i_ddpair_2x1_2_3 s3_ddpair_2x1_2 0 0u
x_ddpair_2x1_2 cm cm gp_ddpair_2x1_2 gn_ddpair_2x1_2 cm cm dp_ddpair_2x1_2 dn_ddpair_2x1_2 s1_ddpair_2x1_2 s2_ddpair_2x1_2 s3_ddpair_2x1_2 0 ddpair_2x1

* tile ddpair_2x1, pair 3
e_ddpair_2x1_3_p gp_ddpair_2x1_3 cm dm 0 0.5
e_ddpair_2x1_3_n gn_ddpair_2x1_3 cm dm 0 -0.5
v_ddpair_2x1_3_p drain dp_ddpair_2x1_3 0
v_ddpair_2x1_3_n drain dn_ddpair_2x1_3 0
i_ddpair_2x1_3_1 s1_ddpair_2x1_3 0 0u
i_ddpair_2x1_3_2 s2_ddpair_2x1_3 0 0u
i_ddpair_2x1_3_3 s3_ddpair_2x1_3 0 80u
x_ddpair_2x1_3 cm cm cm cm gp_ddpair_2x1_3 gn_ddpair_2x1_3 dp_ddpair_2x1_3 dn_ddpair_2x1_3 s1_ddpair_2x1_3 s2_ddpair_2x1_3 s3_ddpair_2x1_3 0 ddpair_2x1

* tile ddpair_2x2, pair 1
e_ddpair_2x2_1_p gp_ddpair_2x2_1 cm dm 0 0.5
e_ddpair_2x2_1_n gn_ddpair_2x2_1 cm dm 0 -0.5
v_ddpair_2x2_1_p drain dp_ddpair_2x2_1 0
v_ddpair_2x2_1_n drain dn_ddpair_2x2_1 0
i_ddpair_2x2_1_1 s1_ddpair_2x2_1 0 160u
i_ddpair_2x2_1_2 s2_ddpair_2x2_1 0 0u
i_ddpair_2x2_1_3 s3_ddpair_2x2_1 0 0u
x_ddpair_2x2_1 gp_ddpair_2x2_1 gn_ddpair_2x2_1 cm cm cm cm dp_ddpair_2x2_1 dn_ddpair_2x2_1 s1_ddpair_2x2_1 s2_ddpair_2x2_1 s3_ddpair_2x2_1 0 ddpair_2x2

* tile ddpair_2x2, pair 2
e_ddpair_2x2_2_p gp_ddpair_2x2_2 cm dm 0 0.5
e_ddpair_2x2_2_n gn_ddpair_2x2_2 cm dm 0 -0.5
v_ddpair_2x2_2_p drain dp_ddpair_2x2_2 0
v_ddpair_2x2_2_n drain dn_ddpair_2x2_2 0
i_ddpair_2x2_2_1 s1_ddpair_2x2_2 0 0u
i_ddpair_2x2_2_2 s2_ddpair_2x2_2 0 160u
i_ddpair_2x2_2_3 s3_ddpair_2x2_2 0 0u
x_ddpair_2x2_2 cm cm gp_ddpair_2x2_2 gn_ddpair_2x2_2 cm cm dp_ddpair_2x2_2 dn_ddpair_2x2_2 s1_ddpair_2x2_2 s2_ddpair_2x2_2 s3_ddpair_2x2_2 0 ddpair_2x2

* tile ddpair_2x2, pair 3
e_ddpair_2x2_3_p gp_ddpair_2x2_3 cm dm 0 0.5
e_ddpair_2x2_3_n gn_ddpair_2x2_3 cm dm 0 -0.5
v_ddpair_2x2_3_p drain dp_ddpair_2x2_3 0
v_ddpair_2x2_3_n drain dn_ddpair_2x2_3 0
i_ddpair_2x2_3_1 s1_ddpair_2x2_3 0 0u
i_ddpair_2x2_3_2 s2_ddpair_2x2_3 0 0u
i_ddpair_2x2_3_3 s3_ddpair_2x2_3 0 160u
x_ddpair_2x2_3 cm cm cm cm gp_ddpair_2x2_3 gn_ddpair_2x2_3 dp_ddpair_2x2_3 dn_ddpair_2x2_3 s1_ddpair_2x2_3 s2_ddpair_2x2_3 s3_ddpair_2x2_3 0 ddpair_2x2

* tile ddpair_2x3, pair 1
e_ddpair_2x3_1_p gp_ddpair_2x3_1 cm dm 0 0.5
e_ddpair_2x3_1_n gn_ddpair_2x3_1 cm dm 0 -0.5
v_ddpair_2x3_1_p drain dp_ddpair_2x3_1 0
v_ddpair_2x3_1_n drain dn_ddpair_2x3_1 0
i_ddpair_2x3_1_1 s1_ddpair_2x3_1 0 240u
i_ddpair_2x3_1_2 s2_ddpair_2x3_1 0 0u
i_ddpair_2x3_1_3 s3_ddpair_2x3_1 0 0u
x_ddpair_2x3_1 gp_ddpair_2x3_1 gn_ddpair_2x3_1 cm cm cm cm dp_ddpair_2x3_1 dn_ddpair_2x3_1 s1_ddpair_2x3_1 s2_ddpair_2x3_1 s3_ddpair_2x3_1 0 ddpair_2x3

* tile ddpair_2x3, pair 2
e_ddpair_2x3_2_p gp_ddpair_2x3_2 cm dm 0 0.5
e_ddpair_2x3_2_n gn_ddpair_2x3_2 cm dm 0 -0.5
v_ddpair_2x3_2_p drain dp_ddpair_2x3_2 0
v_ddpair_2x3_2_n drain dn_ddpair_2x3_2 0
i_ddpair_2x3_2_1 s1_ddpair_2x3_2 0 0u
i_ddpair_2x3_2_2 s2_ddpair_2x3_2 0 240u
i_ddpair_2x3_2_3 s3_ddpair_2x3_2 0 0u
x_ddpair_2x3_2 cm cm gp_ddpair_2x3_2 gn_ddpair_2x3_2 cm cm dp_ddpair_2x3_2 dn_ddpair_2x3_2 s1_ddpair_2x3_2 s2_ddpair_2x3_2 s3_ddpair_2x3_2 0 ddpair_2x3

* tile ddpair_2x3, pair 3
e_ddpair_2x3_3_p gp_ddpair_2x3_3 cm dm 0 0.5
e_ddpair_2x3_3_n gn_ddpair_2x3_3 cm dm 0 -0.5
v_ddpair_2x3_3_p drain dp_ddpair_2x3_3 0
v_ddpair_2x3_3_n drain dn_ddpair_2x3_3 0
i_ddpair_2x3_3_1 s1_ddpair_2x3_3 0 0u
i_ddpair_2x3_3_2 s2_ddpair_2x3_3 0 0u
i_ddpair_2x3_3_3 s3_ddpair_2x3_3 0 240u
x_ddpair_2x3_3 cm cm cm cm gp_ddpair_2x3_3 gn_ddpair_2x3_3 dp_ddpair_2x3_3 dn_ddpair_2x3_3 s1_ddpair_2x3_3 s2_ddpair_2x3_3 s3_ddpair_2x3_3 0 ddpair_2x3

* tile ddpair_2x4, pair 1
e_ddpair_2x4_1_p gp_ddpair_2x4_1 cm dm 0 0.5
e_ddpair_2x4_1_n gn_ddpair_2x4_1 cm dm 0 -0.5
v_ddpair_2x4_1_p drain dp_ddpair_2x4_1 0
v_ddpair_2x4_1_n drain dn_ddpair_2x4_1 0
i_ddpair_2x4_1_1 s1_ddpair_2x4_1 0 320u
i_ddpair_2x4_1_2 s2_ddpair_2x4_1 0 0u
i_ddpair_2x4_1_3 s3_ddpair_2x4_1 0 0u
x_ddpair_2x4_1 gp_ddpair_2x4_1 gn_ddpair_2x4_1 cm cm cm cm dp_ddpair_2x4_1 dn_ddpair_2x4_1 s1_ddpair_2x4_1 s2_ddpair_2x4_1 s3_ddpair_2x4_1 0 ddpair_2x4

* tile ddpair_2x4, pair 2
e_ddpair_2x4_2_p gp_ddpair_2x4_2 cm dm 0 0.5
e_ddpair_2x4_2_n gn_ddpair_2x4_2 cm dm 0 -0.5
v_ddpair_2x4_2_p drain dp_ddpair_2x4_2 0
v_ddpair_2x4_2_n drain dn_ddpair_2x4_2 0
i_ddpair_2x4_2_1 s1_ddpair_2x4_2 0 0u
i_ddpair_2x4_2_2 s2_ddpair_2x4_2 0 320u
i_ddpair_2x4_2_3 s3_ddpair_2x4_2 0 0u
x_ddpair_2x4_2 cm cm gp_ddpair_2x4_2 gn_ddpair_2x4_2 cm cm dp_ddpair_2x4_2 dn_ddpair_2x4_2 s1_ddpair_2x4_2 s2_ddpair_2x4_2 s3_ddpair_2x4_2 0 ddpair_2x4

* tile ddpair_2x4, pair 3
e_ddpair_2x4_3_p gp_ddpair_2x4_3 cm dm 0 0.5
e_ddpair_2x4_3_n gn_ddpair_2x4_3 cm dm 0 -0.5
v_ddpair_2x4_3_p drain dp_ddpair_2x4_3 0
v_ddpair_2x4_3_n drain dn_ddpair_2x4_3 0
i_ddpair_2x4_3_1 s1_ddpair_2x4_3 0 0u
i_ddpair_2x4_3_2 s2_ddpair_2x4_3 0 0u
i_ddpair_2x4_3_3 s3_ddpair_2x4_3 0 320u
x_ddpair_2x4_3 cm cm cm cm gp_ddpair_2x4_3 gn_ddpair_2x4_3 dp_ddpair_2x4_3 dn_ddpair_2x4_3 s1_ddpair_2x4_3 s2_ddpair_2x4_3 s3_ddpair_2x4_3 0 ddpair_2x4

* tile ddpair_3x1, pair 1
e_ddpair_3x1_1_p gp_ddpair_3x1_1 cm dm 0 0.5
e_ddpair_3x1_1_n gn_ddpair_3x1_1 cm dm 0 -0.5
v_ddpair_3x1_1_p drain dp_ddpair_3x1_1 0
v_ddpair_3x1_1_n drain dn_ddpair_3x1_1 0
i_ddpair_3x1_1_1 s1_ddpair_3x1_1 0 120u
i_ddpair_3x1_1_2 s2_ddpair_3x1_1 0 0u
i_ddpair_3x1_1_3 s3_ddpair_3x1_1 0 0u
x_ddpair_3x1_1 gp_ddpair_3x1_1 gn_ddpair_3x1_1 cm cm cm cm dp_ddpair_3x1_1 dn_ddpair_3x1_1 s1_ddpair_3x1_1 s2_ddpair_3x1_1 s3_ddpair_3x1_1 0 ddpair_3x1

* tile ddpair_3x1, pair 2
e_ddpair_3x1_2_p gp_ddpair_3x1_2 cm dm 0 0.5
e_ddpair_3x1_2_n gn_ddpair_3x1_2 cm dm 0 -0.5
v_ddpair_3x1_2_p drain dp_ddpair_3x1_2 0
v_ddpair_3x1_2_n drain dn_ddpair_3x1_2 0
i_ddpair_3x1_2_1 s1_ddpair_3x1_2 0 0u
i_ddpair_3x1_2_2 s2_ddpair_3x1_2 0 120u
i_ddpair_3x1_2_3 s3_ddpair_3x1_2 0 0u
x_ddpair_3x1_2 cm cm gp_ddpair_3x1_2 gn_ddpair_3x1_2 cm cm dp_ddpair_3x1_2 dn_ddpair_3x1_2 s1_ddpair_3x1_2 s2_ddpair_3x1_2 s3_ddpair_3x1_2 0 ddpair_3x1

* tile ddpair_3x1, pair 3
e_ddpair_3x1_3_p gp_ddpair_3x1_3 cm dm 0 0.5
e_ddpair_3x1_3_n gn_ddpair_3x1_3 cm dm 0 -0.5
v_ddpair_3x1_3_p drain dp_ddpair_3x1_3 0
v_ddpair_3x1_3_n drain dn_ddpair_3x1_3 0
i_ddpair_3x1_3_1 s1_ddpair_3x1_3 0 0u
i_ddpair_3x1_3_2 s2_ddpair_3x1_3 0 0u
i_ddpair_3x1_3_3 s3_ddpair_3x1_3 0 120u
x_ddpair_3x1_3 cm cm cm cm gp_ddpair_3x1_3 gn_ddpair_3x1_3 dp_ddpair_3x1_3 dn_ddpair_3x1_3 s1_ddpair_3x1_3 s2_ddpair_3x1_3 s3_ddpair_3x1_3 0 ddpair_3x1

* tile ddpair_3x2, pair 1
e_ddpair_3x2_1_p gp_ddpair_3x2_1 cm dm 0 0.5
e_ddpair_3x2_1_n gn_ddpair_3x2_1 cm dm 0 -0.5
v_ddpair_3x2_1_p drain dp_ddpair_3x2_1 0
v_ddpair_3x2_1_n drain dn_ddpair_3x2_1 0
i_ddpair_3x2_1_1 s1_ddpair_3x2_1 0 240u
i_ddpair_3x2_1_2 s2_ddpair_3x2_1 0 0u
i_ddpair_3x2_1_3 s3_ddpair_3x2_1 0 0u
x_ddpair_3x2_1 gp_ddpair_3x2_1 gn_ddpair_3x2_1 cm cm cm cm dp_ddpair_3x2_1 dn_ddpair_3x2_1 s1_ddpair_3x2_1 s2_ddpair_3x2_1 s3_ddpair_3x2_1 0 ddpair_3x2

* tile ddpair_3x2, pair 2
e_ddpair_3x2_2_p gp_ddpair_3x2_2 cm dm 0 0.5
e_ddpair_3x2_2_n gn_ddpair_3x2_2 cm dm 0 -0.5
v_ddpair_3x2_2_p drain dp_ddpair_3x2_2 0
v_ddpair_3x2_2_n drain dn_ddpair_3x2_2 0
i_ddpair_3x2_2_1 s1_ddpair_3x2_2 0 0u
i_ddpair_3x2_2_2 s2_ddpair_3x2_2 0 240u
i_ddpair_3x2_2_3 s3_ddpair_3x2_2 0 0u
x_ddpair_3x2_2 cm cm gp_ddpair_3x2_2 gn_ddpair_3x2_2 cm cm dp_ddpair_3x2_2 dn_ddpair_3x2_2 s1_ddpair_3x2_2 s2_ddpair_3x2_2 s3_ddpair_3x2_2 0 ddpair_3x2

* tile ddpair_3x2, pair 3
e_ddpair_3x2_3_p gp_ddpair_3x2_3 cm dm 0 0.5
e_ddpair_3x2_3_n gn_ddpair_3x2_3 cm dm 0 -0.5
v_ddpair_3x2_3_p drain dp_ddpair_3x2_3 0
v_ddpair_3x2_3_n drain dn_ddpair_3x2_3 0
i_ddpair_3x2_3_1 s1_ddpair_3x2_3 0 0u
i_ddpair_3x2_3_2 s2_ddpair_3x2_3 0 0u
i_ddpair_3x2_3_3 s3_ddpair_3x2_3 0 240u
x_ddpair_3x2_3 cm cm cm cm gp_ddpair_3x2_3 gn_ddpair_3x2_3 dp_ddpair_3x2_3 dn_ddpair_3x2_3 s1_ddpair_3x2_3 s2_ddpair_3x2_3 s3_ddpair_3x2_3 0 ddpair_3x2

* tile ddpair_3x3, pair 1
e_ddpair_3x3_1_p gp_ddpair_3x3_1 cm dm 0 0.5
e_ddpair_3x3_1_n gn_ddpair_3x3_1 cm dm 0 -0.5
v_ddpair_3x3_1_p drain dp_ddpair_3x3_1 0
v_ddpair_3x3_1_n drain dn_ddpair_3x3_1 0
i_ddpair_3x3_1_1 s1_ddpair_3x3_1 0 360u
i_ddpair_3x3_1_2 s2_ddpair_3x3_1 0 0u
i_ddpair_3x3_1_3 s3_ddpair_3x3_1 0 0u
x_ddpair_3x3_1 gp_ddpair_3x3_1 gn_ddpair_3x3_1 cm cm cm cm dp_ddpair_3x3_1 dn_ddpair_3x3_1 s1_ddpair_3x3_1 s2_ddpair_3x3_1 s3_ddpair_3x3_1 0 ddpair_3x3

* tile ddpair_3x3, pair 2
e_ddpair_3x3_2_p gp_ddpair_3x3_2 cm dm 0 0.5
e_ddpair_3x3_2_n gn_ddpair_3x3_2 cm dm 0 -0.5
v_ddpair_3x3_2_p drain dp_ddpair_3x3_2 0
v_ddpair_3x3_2_n drain dn_ddpair_3x3_2 0
i_ddpair_3x3_2_1 s1_ddpair_3x3_2 0 0u
i_ddpair_3x3_2_2 s2_ddpair_3x3_2 0 360u
i_ddpair_3x3_2_3 s3_ddpair_3x3_2 0 0u
x_ddpair_3x3_2 cm cm gp_ddpair_3x3_2 gn_ddpair_3x3_2 cm cm dp_ddpair_3x3_2 dn_ddpair_3x3_2 s1_ddpair_3x3_2 s2_ddpair_3x3_2 s3_ddpair_3x3_2 0 ddpair_3x3

* tile ddpair_3x3, pair 3
e_ddpair_3x3_3_p gp_ddpair_3x3_3 cm dm 0 0.5
e_ddpair_3x3_3_n gn_ddpair_3x3_3 cm dm 0 -0.5
v_ddpair_3x3_3_p drain dp_ddpair_3x3_3 0
v_ddpair_3x3_3_n drain dn_ddpair_3x3_3 0
i_ddpair_3x3_3_1 s1_ddpair_3x3_3 0 0u
i_ddpair_3x3_3_2 s2_ddpair_3x3_3 0 0u
i_ddpair_3x3_3_3 s3_ddpair_3x3_3 0 360u
x_ddpair_3x3_3 cm cm cm cm gp_ddpair_3x3_3 gn_ddpair_3x3_3 dp_ddpair_3x3_3 dn_ddpair_3x3_3 s1_ddpair_3x3_3 s2_ddpair_3x3_3 s3_ddpair_3x3_3 0 ddpair_3x3

* tile ddpair_3x4, pair 1
e_ddpair_3x4_1_p gp_ddpair_3x4_1 cm dm 0 0.5
e_ddpair_3x4_1_n gn_ddpair_3x4_1 cm dm 0 -0.5
v_ddpair_3x4_1_p drain dp_ddpair_3x4_1 0
v_ddpair_3x4_1_n drain dn_ddpair_3x4_1 0
i_ddpair_3x4_1_1 s1_ddpair_3x4_1 0 480u
i_ddpair_3x4_1_2 s2_ddpair_3x4_1 0 0u
i_ddpair_3x4_1_3 s3_ddpair_3x4_1 0 0u
x_ddpair_3x4_1 gp_ddpair_3x4_1 gn_ddpair_3x4_1 cm cm cm cm dp_ddpair_3x4_1 dn_ddpair_3x4_1 s1_ddpair_3x4_1 s2_ddpair_3x4_1 s3_ddpair_3x4_1 0 ddpair_3x4

* tile ddpair_3x4, pair 2
e_ddpair_3x4_2_p gp_ddpair_3x4_2 cm dm 0 0.5
e_ddpair_3x4_2_n gn_ddpair_3x4_2 cm dm 0 -0.5
v_ddpair_3x4_2_p drain dp_ddpair_3x4_2 0
v_ddpair_3x4_2_n drain dn_ddpair_3x4_2 0
i_ddpair_3x4_2_1 s1_ddpair_3x4_2 0 0u
i_ddpair_3x4_2_2 s2_ddpair_3x4_2 0 480u
i_ddpair_3x4_2_3 s3_ddpair_3x4_2 0 0u
x_ddpair_3x4_2 cm cm gp_ddpair_3x4_2 gn_ddpair_3x4_2 cm cm dp_ddpair_3x4_2 dn_ddpair_3x4_2 s1_ddpair_3x4_2 s2_ddpair_3x4_2 s3_ddpair_3x4_2 0 ddpair_3x4

* tile ddpair_3x4, pair 3
e_ddpair_3x4_3_p gp_ddpair_3x4_3 cm dm 0 0.5
e_ddpair_3x4_3_n gn_ddpair_3x4_3 cm dm 0 -0.5
v_ddpair_3x4_3_p drain dp_ddpair_3x4_3 0
v_ddpair_3x4_3_n drain dn_ddpair_3x4_3 0
i_ddpair_3x4_3_1 s1_ddpair_3x4_3 0 0u
i_ddpair_3x4_3_2 s2_ddpair_3x4_3 0 0u
i_ddpair_3x4_3_3 s3_ddpair_3x4_3 0 480u
x_ddpair_3x4_3 cm cm cm cm gp_ddpair_3x4_3 gn_ddpair_3x4_3 dp_ddpair_3x4_3 dn_ddpair_3x4_3 s1_ddpair_3x4_3 s2_ddpair_3x4_3 s3_ddpair_3x4_3 0 ddpair_3x4

* tile ddpair_4x1, pair 1
e_ddpair_4x1_1_p gp_ddpair_4x1_1 cm dm 0 0.5
e_ddpair_4x1_1_n gn_ddpair_4x1_1 cm dm 0 -0.5
v_ddpair_4x1_1_p drain dp_ddpair_4x1_1 0
v_ddpair_4x1_1_n drain dn_ddpair_4x1_1 0
i_ddpair_4x1_1_1 s1_ddpair_4x1_1 0 160u
i_ddpair_4x1_1_2 s2_ddpair_4x1_1 0 0u
i_ddpair_4x1_1_3 s3_ddpair_4x1_1 0 0u
x_ddpair_4x1_1 gp_ddpair_4x1_1 gn_ddpair_4x1_1 cm cm cm cm dp_ddpair_4x1_1 dn_ddpair_4x1_1 s1_ddpair_4x1_1 s2_ddpair_4x1_1 s3_ddpair_4x1_1 0 ddpair_4x1

* tile ddpair_4x1, pair 2
e_ddpair_4x1_2_p gp_ddpair_4x1_2 cm dm 0 0.5
e_ddpair_4x1_2_n gn_ddpair_4x1_2 cm dm 0 -0.5
v_ddpair_4x1_2_p drain dp_ddpair_4x1_2 0
v_ddpair_4x1_2_n drain dn_ddpair_4x1_2 0
i_ddpair_4x1_2_1 s1_ddpair_4x1_2 0 0u
i_ddpair_4x1_2_2 s2_ddpair_4x1_2 0 160u
i_ddpair_4x1_2_3 s3_ddpair_4x1_2 0 0u
x_ddpair_4x1_2 cm cm gp_ddpair_4x1_2 gn_ddpair_4x1_2 cm cm dp_ddpair_4x1_2 dn_ddpair_4x1_2 s1_ddpair_4x1_2 s2_ddpair_4x1_2 s3_ddpair_4x1_2 0 ddpair_4x1

* tile ddpair_4x1, pair 3
e_ddpair_4x1_3_p gp_ddpair_4x1_3 cm dm 0 0.5
e_ddpair_4x1_3_n gn_ddpair_4x1_3 cm dm 0 -0.5
v_ddpair_4x1_3_p drain dp_ddpair_4x1_3 0
v_ddpair_4x1_3_n drain dn_ddpair_4x1_3 0
i_ddpair_4x1_3_1 s1_ddpair_4x1_3 0 0u
i_ddpair_4x1_3_2 s2_ddpair_4x1_3 0 0u
i_ddpair_4x1_3_3 s3_ddpair_4x1_3 0 160u
x_ddpair_4x1_3 cm cm cm cm gp_ddpair_4x1_3 gn_ddpair_4x1_3 dp_ddpair_4x1_3 dn_ddpair_4x1_3 s1_ddpair_4x1_3 s2_ddpair_4x1_3 s3_ddpair_4x1_3 0 ddpair_4x1

* tile ddpair_4x2, pair 1
e_ddpair_4x2_1_p gp_ddpair_4x2_1 cm dm 0 0.5
e_ddpair_4x2_1_n gn_ddpair_4x2_1 cm dm 0 -0.5
v_ddpair_4x2_1_p drain dp_ddpair_4x2_1 0
v_ddpair_4x2_1_n drain dn_ddpair_4x2_1 0
i_ddpair_4x2_1_1 s1_ddpair_4x2_1 0 320u
i_ddpair_4x2_1_2 s2_ddpair_4x2_1 0 0u
i_ddpair_4x2_1_3 s3_ddpair_4x2_1 0 0u
x_ddpair_4x2_1 gp_ddpair_4x2_1 gn_ddpair_4x2_1 cm cm cm cm dp_ddpair_4x2_1 dn_ddpair_4x2_1 s1_ddpair_4x2_1 s2_ddpair_4x2_1 s3_ddpair_4x2_1 0 ddpair_4x2

* tile ddpair_4x2, pair 2
e_ddpair_4x2_2_p gp_ddpair_4x2_2 cm dm 0 0.5
e_ddpair_4x2_2_n gn_ddpair_4x2_2 cm dm 0 -0.5
v_ddpair_4x2_2_p drain dp_ddpair_4x2_2 0
v_ddpair_4x2_2_n drain dn_ddpair_4x2_2 0
i_ddpair_4x2_2_1 s1_ddpair_4x2_2 0 0u
i_ddpair_4x2_2_2 s2_ddpair_4x2_2 0 320u
i_ddpair_4x2_2_3 s3_ddpair_4x2_2 0 0u
x_ddpair_4x2_2 cm cm gp_ddpair_4x2_2 gn_ddpair_4x2_2 cm cm dp_ddpair_4x2_2 dn_ddpair_4x2_2 s1_ddpair_4x2_2 s2_ddpair_4x2_2 s3_ddpair_4x2_2 0 ddpair_4x2

* tile ddpair_4x2, pair 3
e_ddpair_4x2_3_p gp_ddpair_4x2_3 cm dm 0 0.5
e_ddpair_4x2_3_n gn_ddpair_4x2_3 cm dm 0 -0.5
v_ddpair_4x2_3_p drain dp_ddpair_4x2_3 0
v_ddpair_4x2_3_n drain dn_ddpair_4x2_3 0
i_ddpair_4x2_3_1 s1_ddpair_4x2_3 0 0u
i_ddpair_4x2_3_2 s2_ddpair_4x2_3 0 0u
i_ddpair_4x2_3_3 s3_ddpair_4x2_3 0 320u
x_ddpair_4x2_3 cm cm cm cm gp_ddpair_4x2_3 gn_ddpair_4x2_3 dp_ddpair_4x2_3 dn_ddpair_4x2_3 s1_ddpair_4x2_3 s2_ddpair_4x2_3 s3_ddpair_4x2_3 0 ddpair_4x2

* tile ddpair_4x3, pair 1
e_ddpair_4x3_1_p gp_ddpair_4x3_1 cm dm 0 0.5
e_ddpair_4x3_1_n gn_ddpair_4x3_1 cm dm 0 -0.5
v_ddpair_4x3_1_p drain dp_ddpair_4x3_1 0
v_ddpair_4x3_1_n drain dn_ddpair_4x3_1 0
i_ddpair_4x3_1_1 s1_ddpair_4x3_1 0 480u
i_ddpair_4x3_1_2 s2_ddpair_4x3_1 0 0u
i_ddpair_4x3_1_3 s3_ddpair_4x3_1 0 0u
x_ddpair_4x3_1 gp_ddpair_4x3_1 gn_ddpair_4x3_1 cm cm cm cm dp_ddpair_4x3_1 dn_ddpair_4x3_1 s1_ddpair_4x3_1 s2_ddpair_4x3_1 s3_ddpair_4x3_1 0 ddpair_4x3

* tile ddpair_4x3, pair 2
e_ddpair_4x3_2_p gp_ddpair_4x3_2 cm dm 0 0.5
e_ddpair_4x3_2_n gn_ddpair_4x3_2 cm dm 0 -0.5
v_ddpair_4x3_2_p drain dp_ddpair_4x3_2 0
v_ddpair_4x3_2_n drain dn_ddpair_4x3_2 0
i_ddpair_4x3_2_1 s1_ddpair_4x3_2 0 0u
i_ddpair_4x3_2_2 s2_ddpair_4x3_2 0 480u
i_ddpair_4x3_2_3 s3_ddpair_4x3_2 0 0u
x_ddpair_4x3_2 cm cm gp_ddpair_4x3_2 gn_ddpair_4x3_2 cm cm dp_ddpair_4x3_2 dn_ddpair_4x3_2 s1_ddpair_4x3_2 s2_ddpair_4x3_2 s3_ddpair_4x3_2 0 ddpair_4x3

* tile ddpair_4x3, pair 3
e_ddpair_4x3_3_p gp_ddpair_4x3_3 cm dm 0 0.5
e_ddpair_4x3_3_n gn_ddpair_4x3_3 cm dm 0 -0.5
v_ddpair_4x3_3_p drain dp_ddpair_4x3_3 0
v_ddpair_4x3_3_n drain dn_ddpair_4x3_3 0
i_ddpair_4x3_3_1 s1_ddpair_4x3_3 0 0u
i_ddpair_4x3_3_2 s2_ddpair_4x3_3 0 0u
i_ddpair_4x3_3_3 s3_ddpair_4x3_3 0 480u
x_ddpair_4x3_3 cm cm cm cm gp_ddpair_4x3_3 gn_ddpair_4x3_3 dp_ddpair_4x3_3 dn_ddpair_4x3_3 s1_ddpair_4x3_3 s2_ddpair_4x3_3 s3_ddpair_4x3_3 0 ddpair_4x3

* tile ddpair_4x4, pair 1
e_ddpair_4x4_1_p gp_ddpair_4x4_1 cm dm 0 0.5
e_ddpair_4x4_1_n gn_ddpair_4x4_1 cm dm 0 -0.5
v_ddpair_4x4_1_p drain dp_ddpair_4x4_1 0
v_ddpair_4x4_1_n drain dn_ddpair_4x4_1 0
i_ddpair_4x4_1_1 s1_ddpair_4x4_1 0 640u
i_ddpair_4x4_1_2 s2_ddpair_4x4_1 0 0u
i_ddpair_4x4_1_3 s3_ddpair_4x4_1 0 0u
x_ddpair_4x4_1 gp_ddpair_4x4_1 gn_ddpair_4x4_1 cm cm cm cm dp_ddpair_4x4_1 dn_ddpair_4x4_1 s1_ddpair_4x4_1 s2_ddpair_4x4_1 s3_ddpair_4x4_1 0 ddpair_4x4

* tile ddpair_4x4, pair 2
e_ddpair_4x4_2_p gp_ddpair_4x4_2 cm dm 0 0.5
e_ddpair_4x4_2_n gn_ddpair_4x4_2 cm dm 0 -0.5
v_ddpair_4x4_2_p drain dp_ddpair_4x4_2 0
v_ddpair_4x4_2_n drain dn_ddpair_4x4_2 0
i_ddpair_4x4_2_1 s1_ddpair_4x4_2 0 0u
i_ddpair_4x4_2_2 s2_ddpair_4x4_2 0 640u
i_ddpair_4x4_2_3 s3_ddpair_4x4_2 0 0u
x_ddpair_4x4_2 cm cm gp_ddpair_4x4_2 gn_ddpair_4x4_2 cm cm dp_ddpair_4x4_2 dn_ddpair_4x4_2 s1_ddpair_4x4_2 s2_ddpair_4x4_2 s3_ddpair_4x4_2 0 ddpair_4x4

* tile ddpair_4x4, pair 3
e_ddpair_4x4_3_p gp_ddpair_4x4_3 cm dm 0 0.5
e_ddpair_4x4_3_n gn_ddpair_4x4_3 cm dm 0 -0.5
v_ddpair_4x4_3_p drain dp_ddpair_4x4_3 0
v_ddpair_4x4_3_n drain dn_ddpair_4x4_3 0
i_ddpair_4x4_3_1 s1_ddpair_4x4_3 0 0u
i_ddpair_4x4_3_2 s2_ddpair_4x4_3 0 0u
i_ddpair_4x4_3_3 s3_ddpair_4x4_3 0 640u
x_ddpair_4x4_3 cm cm cm cm gp_ddpair_4x4_3 gn_ddpair_4x4_3 dp_ddpair_4x4_3 dn_ddpair_4x4_3 s1_ddpair_4x4_3 s2_ddpair_4x4_3 s3_ddpair_4x4_3 0 ddpair_4x4

.control
dc vdm -0.001 0.001 0.001
let sweep_ddpair_1x1_1 = (i(v_ddpair_1x1_1_p) - i(v_ddpair_1x1_1_n))
let sweep_ddpair_1x1_2 = (i(v_ddpair_1x1_2_p) - i(v_ddpair_1x1_2_n))
let sweep_ddpair_1x1_3 = (i(v_ddpair_1x1_3_p) - i(v_ddpair_1x1_3_n))
let sweep_ddpair_1x2_1 = (i(v_ddpair_1x2_1_p) - i(v_ddpair_1x2_1_n))
let sweep_ddpair_1x2_2 = (i(v_ddpair_1x2_2_p) - i(v_ddpair_1x2_2_n))
let sweep_ddpair_1x2_3 = (i(v_ddpair_1x2_3_p) - i(v_ddpair_1x2_3_n))
let sweep_ddpair_1x3_1 = (i(v_ddpair_1x3_1_p) - i(v_ddpair_1x3_1_n))
let sweep_ddpair_1x3_2 = (i(v_ddpair_1x3_2_p) - i(v_ddpair_1x3_2_n))
let sweep_ddpair_1x3_3 = (i(v_ddpair_1x3_3_p) - i(v_ddpair_1x3_3_n))
let sweep_ddpair_1x4_1 = (i(v_ddpair_1x4_1_p) - i(v_ddpair_1x4_1_n))
let sweep_ddpair_1x4_2 = (i(v_ddpair_1x4_2_p) - i(v_ddpair_1x4_2_n))
let sweep_ddpair_1x4_3 = (i(v_ddpair_1x4_3_p) - i(v_ddpair_1x4_3_n))
let sweep_ddpair_2x1_1 = (i(v_ddpair_2x1_1_p) - i(v_ddpair_2x1_1_n))
let sweep_ddpair_2x1_2 = (i(v_ddpair_2x1_2_p) - i(v_ddpair_2x1_2_n))
let sweep_ddpair_2x1_3 = (i(v_ddpair_2x1_3_p) - i(v_ddpair_2x1_3_n))
let sweep_ddpair_2x2_1 = (i(v_ddpair_2x2_1_p) - i(v_ddpair_2x2_1_n))
let sweep_ddpair_2x2_2 = (i(v_ddpair_2x2_2_p) - i(v_ddpair_2x2_2_n))
let sweep_ddpair_2x2_3 = (i(v_ddpair_2x2_3_p) - i(v_ddpair_2x2_3_n))
let sweep_ddpair_2x3_1 = (i(v_ddpair_2x3_1_p) - i(v_ddpair_2x3_1_n))
let sweep_ddpair_2x3_2 = (i(v_ddpair_2x3_2_p) - i(v_ddpair_2x3_2_n))
let sweep_ddpair_2x3_3 = (i(v_ddpair_2x3_3_p) - i(v_ddpair_2x3_3_n))
let sweep_ddpair_2x4_1 = (i(v_ddpair_2x4_1_p) - i(v_ddpair_2x4_1_n))
let sweep_ddpair_2x4_2 = (i(v_ddpair_2x4_2_p) - i(v_ddpair_2x4_2_n))
let sweep_ddpair_2x4_3 = (i(v_ddpair_2x4_3_p) - i(v_ddpair_2x4_3_n))
let sweep_ddpair_3x1_1 = (i(v_ddpair_3x1_1_p) - i(v_ddpair_3x1_1_n))
let sweep_ddpair_3x1_2 = (i(v_ddpair_3x1_2_p) - i(v_ddpair_3x1_2_n))
let sweep_ddpair_3x1_3 = (i(v_ddpair_3x1_3_p) - i(v_ddpair_3x1_3_n))
let sweep_ddpair_3x2_1 = (i(v_ddpair_3x2_1_p) - i(v_ddpair_3x2_1_n))
let sweep_ddpair_3x2_2 = (i(v_ddpair_3x2_2_p) - i(v_ddpair_3x2_2_n))
let sweep_ddpair_3x2_3 = (i(v_ddpair_3x2_3_p) - i(v_ddpair_3x2_3_n))
let sweep_ddpair_3x3_1 = (i(v_ddpair_3x3_1_p) - i(v_ddpair_3x3_1_n))
let sweep_ddpair_3x3_2 = (i(v_ddpair_3x3_2_p) - i(v_ddpair_3x3_2_n))
let sweep_ddpair_3x3_3 = (i(v_ddpair_3x3_3_p) - i(v_ddpair_3x3_3_n))
let sweep_ddpair_3x4_1 = (i(v_ddpair_3x4_1_p) - i(v_ddpair_3x4_1_n))
let sweep_ddpair_3x4_2 = (i(v_ddpair_3x4_2_p) - i(v_ddpair_3x4_2_n))
let sweep_ddpair_3x4_3 = (i(v_ddpair_3x4_3_p) - i(v_ddpair_3x4_3_n))
let sweep_ddpair_4x1_1 = (i(v_ddpair_4x1_1_p) - i(v_ddpair_4x1_1_n))
let sweep_ddpair_4x1_2 = (i(v_ddpair_4x1_2_p) - i(v_ddpair_4x1_2_n))
let sweep_ddpair_4x1_3 = (i(v_ddpair_4x1_3_p) - i(v_ddpair_4x1_3_n))
let sweep_ddpair_4x2_1 = (i(v_ddpair_4x2_1_p) - i(v_ddpair_4x2_1_n))
let sweep_ddpair_4x2_2 = (i(v_ddpair_4x2_2_p) - i(v_ddpair_4x2_2_n))
let sweep_ddpair_4x2_3 = (i(v_ddpair_4x2_3_p) - i(v_ddpair_4x2_3_n))
let sweep_ddpair_4x3_1 = (i(v_ddpair_4x3_1_p) - i(v_ddpair_4x3_1_n))
let sweep_ddpair_4x3_2 = (i(v_ddpair_4x3_2_p) - i(v_ddpair_4x3_2_n))
let sweep_ddpair_4x3_3 = (i(v_ddpair_4x3_3_p) - i(v_ddpair_4x3_3_n))
let sweep_ddpair_4x4_1 = (i(v_ddpair_4x4_1_p) - i(v_ddpair_4x4_1_n))
let sweep_ddpair_4x4_2 = (i(v_ddpair_4x4_2_p) - i(v_ddpair_4x4_2_n))
let sweep_ddpair_4x4_3 = (i(v_ddpair_4x4_3_p) - i(v_ddpair_4x4_3_n))
let gm_ddpair_1x1_1 = (sweep_ddpair_1x1_1[2] - sweep_ddpair_1x1_1[0]) / 0.002
let gm_ddpair_1x1_2 = (sweep_ddpair_1x1_2[2] - sweep_ddpair_1x1_2[0]) / 0.002
let gm_ddpair_1x1_3 = (sweep_ddpair_1x1_3[2] - sweep_ddpair_1x1_3[0]) / 0.002
let high = max(max(gm_ddpair_1x1_1, gm_ddpair_1x1_2), gm_ddpair_1x1_3)
let low = min(min(gm_ddpair_1x1_1, gm_ddpair_1x1_2), gm_ddpair_1x1_3)
let spread = 100 * (high - low) / ((gm_ddpair_1x1_1 + gm_ddpair_1x1_2 + gm_ddpair_1x1_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_1x2_1 = (sweep_ddpair_1x2_1[2] - sweep_ddpair_1x2_1[0]) / 0.002
let gm_ddpair_1x2_2 = (sweep_ddpair_1x2_2[2] - sweep_ddpair_1x2_2[0]) / 0.002
let gm_ddpair_1x2_3 = (sweep_ddpair_1x2_3[2] - sweep_ddpair_1x2_3[0]) / 0.002
let high = max(max(gm_ddpair_1x2_1, gm_ddpair_1x2_2), gm_ddpair_1x2_3)
let low = min(min(gm_ddpair_1x2_1, gm_ddpair_1x2_2), gm_ddpair_1x2_3)
let spread = 100 * (high - low) / ((gm_ddpair_1x2_1 + gm_ddpair_1x2_2 + gm_ddpair_1x2_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_1x3_1 = (sweep_ddpair_1x3_1[2] - sweep_ddpair_1x3_1[0]) / 0.002
let gm_ddpair_1x3_2 = (sweep_ddpair_1x3_2[2] - sweep_ddpair_1x3_2[0]) / 0.002
let gm_ddpair_1x3_3 = (sweep_ddpair_1x3_3[2] - sweep_ddpair_1x3_3[0]) / 0.002
let high = max(max(gm_ddpair_1x3_1, gm_ddpair_1x3_2), gm_ddpair_1x3_3)
let low = min(min(gm_ddpair_1x3_1, gm_ddpair_1x3_2), gm_ddpair_1x3_3)
let spread = 100 * (high - low) / ((gm_ddpair_1x3_1 + gm_ddpair_1x3_2 + gm_ddpair_1x3_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_1x4_1 = (sweep_ddpair_1x4_1[2] - sweep_ddpair_1x4_1[0]) / 0.002
let gm_ddpair_1x4_2 = (sweep_ddpair_1x4_2[2] - sweep_ddpair_1x4_2[0]) / 0.002
let gm_ddpair_1x4_3 = (sweep_ddpair_1x4_3[2] - sweep_ddpair_1x4_3[0]) / 0.002
let high = max(max(gm_ddpair_1x4_1, gm_ddpair_1x4_2), gm_ddpair_1x4_3)
let low = min(min(gm_ddpair_1x4_1, gm_ddpair_1x4_2), gm_ddpair_1x4_3)
let spread = 100 * (high - low) / ((gm_ddpair_1x4_1 + gm_ddpair_1x4_2 + gm_ddpair_1x4_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_2x1_1 = (sweep_ddpair_2x1_1[2] - sweep_ddpair_2x1_1[0]) / 0.002
let gm_ddpair_2x1_2 = (sweep_ddpair_2x1_2[2] - sweep_ddpair_2x1_2[0]) / 0.002
let gm_ddpair_2x1_3 = (sweep_ddpair_2x1_3[2] - sweep_ddpair_2x1_3[0]) / 0.002
let high = max(max(gm_ddpair_2x1_1, gm_ddpair_2x1_2), gm_ddpair_2x1_3)
let low = min(min(gm_ddpair_2x1_1, gm_ddpair_2x1_2), gm_ddpair_2x1_3)
let spread = 100 * (high - low) / ((gm_ddpair_2x1_1 + gm_ddpair_2x1_2 + gm_ddpair_2x1_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_2x2_1 = (sweep_ddpair_2x2_1[2] - sweep_ddpair_2x2_1[0]) / 0.002
let gm_ddpair_2x2_2 = (sweep_ddpair_2x2_2[2] - sweep_ddpair_2x2_2[0]) / 0.002
let gm_ddpair_2x2_3 = (sweep_ddpair_2x2_3[2] - sweep_ddpair_2x2_3[0]) / 0.002
let high = max(max(gm_ddpair_2x2_1, gm_ddpair_2x2_2), gm_ddpair_2x2_3)
let low = min(min(gm_ddpair_2x2_1, gm_ddpair_2x2_2), gm_ddpair_2x2_3)
let spread = 100 * (high - low) / ((gm_ddpair_2x2_1 + gm_ddpair_2x2_2 + gm_ddpair_2x2_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_2x3_1 = (sweep_ddpair_2x3_1[2] - sweep_ddpair_2x3_1[0]) / 0.002
let gm_ddpair_2x3_2 = (sweep_ddpair_2x3_2[2] - sweep_ddpair_2x3_2[0]) / 0.002
let gm_ddpair_2x3_3 = (sweep_ddpair_2x3_3[2] - sweep_ddpair_2x3_3[0]) / 0.002
let high = max(max(gm_ddpair_2x3_1, gm_ddpair_2x3_2), gm_ddpair_2x3_3)
let low = min(min(gm_ddpair_2x3_1, gm_ddpair_2x3_2), gm_ddpair_2x3_3)
let spread = 100 * (high - low) / ((gm_ddpair_2x3_1 + gm_ddpair_2x3_2 + gm_ddpair_2x3_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_2x4_1 = (sweep_ddpair_2x4_1[2] - sweep_ddpair_2x4_1[0]) / 0.002
let gm_ddpair_2x4_2 = (sweep_ddpair_2x4_2[2] - sweep_ddpair_2x4_2[0]) / 0.002
let gm_ddpair_2x4_3 = (sweep_ddpair_2x4_3[2] - sweep_ddpair_2x4_3[0]) / 0.002
let high = max(max(gm_ddpair_2x4_1, gm_ddpair_2x4_2), gm_ddpair_2x4_3)
let low = min(min(gm_ddpair_2x4_1, gm_ddpair_2x4_2), gm_ddpair_2x4_3)
let spread = 100 * (high - low) / ((gm_ddpair_2x4_1 + gm_ddpair_2x4_2 + gm_ddpair_2x4_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_3x1_1 = (sweep_ddpair_3x1_1[2] - sweep_ddpair_3x1_1[0]) / 0.002
let gm_ddpair_3x1_2 = (sweep_ddpair_3x1_2[2] - sweep_ddpair_3x1_2[0]) / 0.002
let gm_ddpair_3x1_3 = (sweep_ddpair_3x1_3[2] - sweep_ddpair_3x1_3[0]) / 0.002
let high = max(max(gm_ddpair_3x1_1, gm_ddpair_3x1_2), gm_ddpair_3x1_3)
let low = min(min(gm_ddpair_3x1_1, gm_ddpair_3x1_2), gm_ddpair_3x1_3)
let spread = 100 * (high - low) / ((gm_ddpair_3x1_1 + gm_ddpair_3x1_2 + gm_ddpair_3x1_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_3x2_1 = (sweep_ddpair_3x2_1[2] - sweep_ddpair_3x2_1[0]) / 0.002
let gm_ddpair_3x2_2 = (sweep_ddpair_3x2_2[2] - sweep_ddpair_3x2_2[0]) / 0.002
let gm_ddpair_3x2_3 = (sweep_ddpair_3x2_3[2] - sweep_ddpair_3x2_3[0]) / 0.002
let high = max(max(gm_ddpair_3x2_1, gm_ddpair_3x2_2), gm_ddpair_3x2_3)
let low = min(min(gm_ddpair_3x2_1, gm_ddpair_3x2_2), gm_ddpair_3x2_3)
let spread = 100 * (high - low) / ((gm_ddpair_3x2_1 + gm_ddpair_3x2_2 + gm_ddpair_3x2_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_3x3_1 = (sweep_ddpair_3x3_1[2] - sweep_ddpair_3x3_1[0]) / 0.002
let gm_ddpair_3x3_2 = (sweep_ddpair_3x3_2[2] - sweep_ddpair_3x3_2[0]) / 0.002
let gm_ddpair_3x3_3 = (sweep_ddpair_3x3_3[2] - sweep_ddpair_3x3_3[0]) / 0.002
let high = max(max(gm_ddpair_3x3_1, gm_ddpair_3x3_2), gm_ddpair_3x3_3)
let low = min(min(gm_ddpair_3x3_1, gm_ddpair_3x3_2), gm_ddpair_3x3_3)
let spread = 100 * (high - low) / ((gm_ddpair_3x3_1 + gm_ddpair_3x3_2 + gm_ddpair_3x3_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_3x4_1 = (sweep_ddpair_3x4_1[2] - sweep_ddpair_3x4_1[0]) / 0.002
let gm_ddpair_3x4_2 = (sweep_ddpair_3x4_2[2] - sweep_ddpair_3x4_2[0]) / 0.002
let gm_ddpair_3x4_3 = (sweep_ddpair_3x4_3[2] - sweep_ddpair_3x4_3[0]) / 0.002
let high = max(max(gm_ddpair_3x4_1, gm_ddpair_3x4_2), gm_ddpair_3x4_3)
let low = min(min(gm_ddpair_3x4_1, gm_ddpair_3x4_2), gm_ddpair_3x4_3)
let spread = 100 * (high - low) / ((gm_ddpair_3x4_1 + gm_ddpair_3x4_2 + gm_ddpair_3x4_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_4x1_1 = (sweep_ddpair_4x1_1[2] - sweep_ddpair_4x1_1[0]) / 0.002
let gm_ddpair_4x1_2 = (sweep_ddpair_4x1_2[2] - sweep_ddpair_4x1_2[0]) / 0.002
let gm_ddpair_4x1_3 = (sweep_ddpair_4x1_3[2] - sweep_ddpair_4x1_3[0]) / 0.002
let high = max(max(gm_ddpair_4x1_1, gm_ddpair_4x1_2), gm_ddpair_4x1_3)
let low = min(min(gm_ddpair_4x1_1, gm_ddpair_4x1_2), gm_ddpair_4x1_3)
let spread = 100 * (high - low) / ((gm_ddpair_4x1_1 + gm_ddpair_4x1_2 + gm_ddpair_4x1_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_4x2_1 = (sweep_ddpair_4x2_1[2] - sweep_ddpair_4x2_1[0]) / 0.002
let gm_ddpair_4x2_2 = (sweep_ddpair_4x2_2[2] - sweep_ddpair_4x2_2[0]) / 0.002
let gm_ddpair_4x2_3 = (sweep_ddpair_4x2_3[2] - sweep_ddpair_4x2_3[0]) / 0.002
let high = max(max(gm_ddpair_4x2_1, gm_ddpair_4x2_2), gm_ddpair_4x2_3)
let low = min(min(gm_ddpair_4x2_1, gm_ddpair_4x2_2), gm_ddpair_4x2_3)
let spread = 100 * (high - low) / ((gm_ddpair_4x2_1 + gm_ddpair_4x2_2 + gm_ddpair_4x2_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_4x3_1 = (sweep_ddpair_4x3_1[2] - sweep_ddpair_4x3_1[0]) / 0.002
let gm_ddpair_4x3_2 = (sweep_ddpair_4x3_2[2] - sweep_ddpair_4x3_2[0]) / 0.002
let gm_ddpair_4x3_3 = (sweep_ddpair_4x3_3[2] - sweep_ddpair_4x3_3[0]) / 0.002
let high = max(max(gm_ddpair_4x3_1, gm_ddpair_4x3_2), gm_ddpair_4x3_3)
let low = min(min(gm_ddpair_4x3_1, gm_ddpair_4x3_2), gm_ddpair_4x3_3)
let spread = 100 * (high - low) / ((gm_ddpair_4x3_1 + gm_ddpair_4x3_2 + gm_ddpair_4x3_3) / 3)
echo "gm_spread_pct = $&spread"
let gm_ddpair_4x4_1 = (sweep_ddpair_4x4_1[2] - sweep_ddpair_4x4_1[0]) / 0.002
let gm_ddpair_4x4_2 = (sweep_ddpair_4x4_2[2] - sweep_ddpair_4x4_2[0]) / 0.002
let gm_ddpair_4x4_3 = (sweep_ddpair_4x4_3[2] - sweep_ddpair_4x4_3[0]) / 0.002
let high = max(max(gm_ddpair_4x4_1, gm_ddpair_4x4_2), gm_ddpair_4x4_3)
let low = min(min(gm_ddpair_4x4_1, gm_ddpair_4x4_2), gm_ddpair_4x4_3)
let spread = 100 * (high - low) / ((gm_ddpair_4x4_1 + gm_ddpair_4x4_2 + gm_ddpair_4x4_3) / 3)
echo "gm_spread_pct = $&spread"
.endc
.end
