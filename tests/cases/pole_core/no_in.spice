* pole_core test case: no pin IN, the bottom plates on a net of their own
.subckt pole_core BOT ZN XP XN VC VSS
XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2
XC1 ZN BOT cap_cmim w=20.36u l=20.36u
XC2 ZN BOT cap_cmim w=20.36u l=20.36u
XC3 ZN BOT cap_cmim w=20.36u l=20.36u
XC4 ZN BOT cap_cmim w=20.36u l=20.36u
XC5 ZN BOT cap_cmim w=20.36u l=20.36u
XC6 ZN BOT cap_cmim w=20.36u l=20.36u
XC7 ZN BOT cap_cmim w=20.36u l=20.36u
XC8 ZN BOT cap_cmim w=20.36u l=20.36u
XC9 ZN BOT cap_cmim w=20.36u l=20.36u
XC10 ZN BOT cap_cmim w=20.36u l=20.36u
XC11 ZN BOT cap_cmim w=20.36u l=20.36u
XC12 ZN BOT cap_cmim w=20.36u l=20.36u
XC13 ZN BOT cap_cmim w=20.36u l=20.36u
XC14 ZN BOT cap_cmim w=20.36u l=20.36u
XC15 ZN BOT cap_cmim w=20.36u l=20.36u
XC16 ZN BOT cap_cmim w=20.36u l=20.36u
.ends pole_core
