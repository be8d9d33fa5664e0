* ddpair_1x1: written by ammlay from placement data; do not edit
.subckt ddpair_1x1 G1P G1N G2P G2N G3P G3N DP DN S1 S2 S3 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_3 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_4 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM0_5 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_0 DP G1P S1 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_1 DN G1N S1 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_2 DP G2P S2 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_3 DN G2N S2 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_4 DP G3P S3 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_5 DN G3N S3 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDL2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_0 DN G3N S3 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_1 DP G3P S3 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_2 DN G2N S2 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_3 DP G2P S2 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_4 DN G1N S1 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU2_5 DP G1P S1 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDL3 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_3 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_4 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDM3_5 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR3 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends ddpair_1x1
