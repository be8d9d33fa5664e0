* pmirror_1x2: written by ammlay from placement data; do not edit
.subckt pmirror_1x2 IREF OUT1 VCASC VDD
XDL0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_0 N1_0_1 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_1 NR_0_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_2 N1_0_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_3 N1_1_1 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_4 NR_1_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU0_5 N1_1_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDR0 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_0 OUT1 VCASC N1_0_1 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_1 IREF VCASC NR_0_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_2 OUT1 VCASC N1_0_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_3 OUT1 VCASC N1_1_1 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_4 IREF VCASC NR_1_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XU1_5 OUT1 VCASC N1_1_0 VDD sg13_hv_pmos w=2u l=0.5u ng=2
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
.ends pmirror_1x2
