* tuning_resistor: triode NMOS R_M between XP and XN, tuned by VC
* ${note}
* W = ${w_um} um, L = ${l_um} um, ${fingers} fingers, VC from AGND + ${vc_min} V to VDD

.subckt tuning_resistor XP XN VC VSS
XRM XP VC XN VSS ${model} w=${w_um}u l=${l_um}u ng=${fingers}
.ends tuning_resistor
