* nmirror_1x1: written by ammlay from placement data; do not edit
.subckt nmirror_1x1 IREF OUT1 VCASC VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_0 N1_0_1 IREF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_1 NR_0_0 IREF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_2 N1_0_0 IREF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_0 OUT1 VCASC N1_0_1 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_1 IREF VCASC NR_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU1_2 OUT1 VCASC N1_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends nmirror_1x1
