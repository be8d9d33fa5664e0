* pole_core: tuning resistor R_M and capacitor C of the all-pass pole
* ${note}
* R_M: W = ${w_um} um, L = ${l_um} um, ${fingers} fingers. C: ${rows} x ${columns} cap_cmim units of ${unit_um} um, ${c_typ_pf} pF at cap_typ
* Every unit has its top plate (TopMetal1) on ZN and its bottom plate (Metal5) on IN.

.subckt pole_core IN ZN XP XN VC VSS
XRM XP VC XN VSS ${model} w=${w_um}u l=${l_um}u ng=${fingers}
${capacitors}
.ends pole_core
