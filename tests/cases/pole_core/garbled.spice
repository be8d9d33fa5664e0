* pole_core test case: the last unit's length cut short, as a truncated file holds it
.subckt pole_core IN ZN XP XN VC VSS
XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2
XC1 ZN IN cap_cmim w=20.36u l=20.36u
XC2 ZN IN cap_cmim w=20.36u l=20.36u
XC3 ZN IN cap_cmim w=20.36u l=20.36u
XC4 ZN IN cap_cmim w=20.36u l=20.36u
XC5 ZN IN cap_cmim w=20.36u l=20.36u
XC6 ZN IN cap_cmim w=20.36u l=20.36u
XC7 ZN IN cap_cmim w=20.36u l=20.36u
XC8 ZN IN cap_cmim w=20.36u l=20.36u
XC9 ZN IN cap_cmim w=20.36u l=20.36u
XC10 ZN IN cap_cmim w=20.36u l=20.36u
XC11 ZN IN cap_cmim w=20.36u l=20.36u
XC12 ZN IN cap_cmim w=20.36u l=20.36u
XC13 ZN IN cap_cmim w=20.36u l=20.36u
XC14 ZN IN cap_cmim w=20.36u l=20.36u
XC15 ZN IN cap_cmim w=20.36u l=20.36u
XC16 ZN IN cap_cmim w=20.36u l=
.ends pole_core
