* pole_core test case: one cap_cmim of w = 10 um and l = 30 um, top plate on ZN
.subckt pole_core IN ZN
XC1 ZN IN cap_cmim w=10u l=30u
.ends pole_core
