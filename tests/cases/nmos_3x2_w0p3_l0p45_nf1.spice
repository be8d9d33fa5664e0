* nmos_3x2_w0p3_l0p45_nf1: written by ammlay from placement data; do not edit
.subckt nmos_3x2_w0p3_l0p45_nf1 D_0_0 G_0_0 S_0_0 D_0_1 G_0_1 S_0_1 D_1_0 G_1_0 S_1_0 D_1_1 G_1_1 S_1_1 D_2_0 G_2_0 S_2_0 D_2_1 G_2_1 S_2_1 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU0_0 D_0_0 G_0_0 S_0_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU0_1 D_0_1 G_0_1 S_0_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU1_0 D_1_0 G_1_0 S_1_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU1_1 D_1_1 G_1_1 S_1_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDL2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU2_0 D_2_0 G_2_0 S_2_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XU2_1 D_2_1 G_2_1 S_2_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDR2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends nmos_3x2_w0p3_l0p45_nf1
