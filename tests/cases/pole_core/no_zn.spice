* pole_core test case: no pin ZN, the top plates on a net of their own
.subckt pole_core IN TOP XP XN VC VSS
XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2
XC1 TOP IN cap_cmim w=20.36u l=20.36u
XC2 TOP IN cap_cmim w=20.36u l=20.36u
XC3 TOP IN cap_cmim w=20.36u l=20.36u
XC4 TOP IN cap_cmim w=20.36u l=20.36u
XC5 TOP IN cap_cmim w=20.36u l=20.36u
XC6 TOP IN cap_cmim w=20.36u l=20.36u
XC7 TOP IN cap_cmim w=20.36u l=20.36u
XC8 TOP IN cap_cmim w=20.36u l=20.36u
XC9 TOP IN cap_cmim w=20.36u l=20.36u
XC10 TOP IN cap_cmim w=20.36u l=20.36u
XC11 TOP IN cap_cmim w=20.36u l=20.36u
XC12 TOP IN cap_cmim w=20.36u l=20.36u
XC13 TOP IN cap_cmim w=20.36u l=20.36u
XC14 TOP IN cap_cmim w=20.36u l=20.36u
XC15 TOP IN cap_cmim w=20.36u l=20.36u
XC16 TOP IN cap_cmim w=20.36u l=20.36u
.ends pole_core
