* nmos_1x1: written by ammlay from placement data; do not edit
.subckt nmos_1x1 D_0_0 G_0_0 S_0_0 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_0 D_0_0 G_0_0 S_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends nmos_1x1
