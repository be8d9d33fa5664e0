* ddpair_mc: input offset of each pair of the smallest and largest DD pair tiles, with the drains held and each pair biased from its own tail
* written by benches/gen_ddpair_dc.py --deck ddpair_mc; do not edit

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
let sweep_ddpair_4x4_1 = (i(v_ddpair_4x4_1_p) - i(v_ddpair_4x4_1_n))
let sweep_ddpair_4x4_2 = (i(v_ddpair_4x4_2_p) - i(v_ddpair_4x4_2_n))
let sweep_ddpair_4x4_3 = (i(v_ddpair_4x4_3_p) - i(v_ddpair_4x4_3_n))
let gm_ddpair_1x1_1 = (sweep_ddpair_1x1_1[2] - sweep_ddpair_1x1_1[0]) / 0.002
let gm_ddpair_1x1_2 = (sweep_ddpair_1x1_2[2] - sweep_ddpair_1x1_2[0]) / 0.002
let gm_ddpair_1x1_3 = (sweep_ddpair_1x1_3[2] - sweep_ddpair_1x1_3[0]) / 0.002
let offset = 1000 * sweep_ddpair_1x1_1[1] / gm_ddpair_1x1_1
echo "ddpair_1x1_offset1_mv = $&offset"
let offset = 1000 * sweep_ddpair_1x1_2[1] / gm_ddpair_1x1_2
echo "ddpair_1x1_offset2_mv = $&offset"
let offset = 1000 * sweep_ddpair_1x1_3[1] / gm_ddpair_1x1_3
echo "ddpair_1x1_offset3_mv = $&offset"
let gm_ddpair_4x4_1 = (sweep_ddpair_4x4_1[2] - sweep_ddpair_4x4_1[0]) / 0.002
let gm_ddpair_4x4_2 = (sweep_ddpair_4x4_2[2] - sweep_ddpair_4x4_2[0]) / 0.002
let gm_ddpair_4x4_3 = (sweep_ddpair_4x4_3[2] - sweep_ddpair_4x4_3[0]) / 0.002
let offset = 1000 * sweep_ddpair_4x4_1[1] / gm_ddpair_4x4_1
echo "ddpair_4x4_offset1_mv = $&offset"
let offset = 1000 * sweep_ddpair_4x4_2[1] / gm_ddpair_4x4_2
echo "ddpair_4x4_offset2_mv = $&offset"
let offset = 1000 * sweep_ddpair_4x4_3[1] / gm_ddpair_4x4_3
echo "ddpair_4x4_offset3_mv = $&offset"
.endc
.end
