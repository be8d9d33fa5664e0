* Ideal conveyor stand-in with series R and L at each X

.subckt conveyor Y1 Y2 Y3 XP XN ZP ZN AGND VDD VSS IBIAS

* drive XP and XN in antiphase
bxp xpi agnd v=v(y1)-v(y2)+v(y3)-v(agnd)+{standin_offset_xp}
bxn xni agnd v=-(v(y1)-v(y2)+v(y3)-v(agnd))+{standin_offset_xn}

* series impedance at X
rxp xpi xpm {standin_rx_xp}
lxp xpm xpo {standin_lx_xp}
vsense_xp xpo xp 0
rxn xni xnm {standin_rx_xn}
lxn xnm xno {standin_lx_xn}
vsense_xn xno xn 0

* copy each X current out of its Z
fzp vss zp vsense_xp {standin_alpha_xp}
fzn vss zn vsense_xn {standin_alpha_xn}

* supply current and bias sink
iquiescent vdd vss {standin_idd}
rbias ibias vss 60k
.ends conveyor
