* pole_core test case: the form of a Magic extraction, two fingers, dummies and wiring capacitance
.subckt pole_core IN ZN XP XN VC VSS
X0 XP VC XN VSS sg13_hv_nmos ad=1.045p pd=5.88u as=1.87p ps=11.68u w=5.5u l=2u pre_layout=0
X1 VSS VSS VSS VSS sg13_hv_nmos ad=1.87p pd=11.68u as=36.324p ps=0.31288m w=5.5u l=2u pre_layout=0
X2 XN VC XP VSS sg13_hv_nmos ad=1.87p pd=11.68u as=1.045p ps=5.88u w=5.5u l=2u pre_layout=0
X3 ZN IN cap_cmim w=20.36u l=20.36u
X4 ZN IN cap_cmim w=20.36u l=20.36u
X5 ZN IN cap_cmim w=20.36u l=20.36u
X6 ZN IN cap_cmim w=20.36u l=20.36u
X7 ZN IN cap_cmim w=20.36u l=20.36u
X8 ZN IN cap_cmim w=20.36u l=20.36u
X9 ZN IN cap_cmim w=20.36u l=20.36u
X10 ZN IN cap_cmim w=20.36u l=20.36u
X11 ZN IN cap_cmim w=20.36u l=20.36u
X12 ZN IN cap_cmim w=20.36u l=20.36u
X13 ZN IN cap_cmim w=20.36u l=20.36u
X14 ZN IN cap_cmim w=20.36u l=20.36u
X15 ZN IN cap_cmim w=20.36u l=20.36u
X16 ZN IN cap_cmim w=20.36u l=20.36u
X17 ZN IN cap_cmim w=20.36u l=20.36u
X18 ZN IN cap_cmim w=20.36u l=20.36u
Cw0 IN ZN 50e-15
Cw1 IN VSS 300e-15
Cw2 ZN VSS 200e-15
Cw3 VC XN 1.65743e-15
.ends pole_core
