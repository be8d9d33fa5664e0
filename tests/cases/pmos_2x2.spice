* pmos_2x2: written by ammlay from placement data; do not edit
.subckt pmos_2x2 D_0_0 G_0_0 S_0_0 D_0_1 G_0_1 S_0_1 D_1_0 G_1_0 S_1_0 D_1_1 G_1_1 S_1_1 VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_0 D_0_0 G_0_0 S_0_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_1 D_0_1 G_0_1 S_0_1 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_0 D_1_0 G_1_0 S_1_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_1 D_1_1 G_1_1 S_1_1 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
.ends pmos_2x2
