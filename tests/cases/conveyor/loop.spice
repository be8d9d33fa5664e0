* Two-pole loop stand-in of the conveyor

.subckt conveyor Y1 Y2 Y3 XP XN ZP ZN AGND VDD VSS IBIAS

* sum the XP loop's three pairs into the first pole
g1p agnd n1p y1 y2 {standin_gm}
g2p agnd n1p y3 agnd {standin_gm}
g3p agnd n1p agnd xp {standin_gm}
r1p n1p agnd {standin_r1}
c1p n1p agnd {standin_c1}

* second pole and output of the XP loop
e2p n2p_in agnd n1p agnd 1
r2p n2p_in n2p {standin_r2}
c2p n2p agnd {standin_c2_xp}
eop op agnd n2p agnd 1
rop op xp {standin_ro}

* sum the XN loop's three pairs into the first pole
g1n agnd n1n y2 y1 {standin_gm}
g2n agnd n1n agnd y3 {standin_gm}
g3n agnd n1n agnd xn {standin_gm}
r1n n1n agnd {standin_r1}
c1n n1n agnd {standin_c1}

* second pole and output of the XN loop
e2n n2n_in agnd n1n agnd 1
r2n n2n_in n2n {standin_r2}
c2n n2n agnd {standin_c2_xn}
eon on agnd n2n agnd 1
ron on xn {standin_ro}

* tie Z, supply and bias
rzp zp vss 1meg
rzn zn vss 1meg
rquiescent vdd vss 10k
rbias ibias vss 60k
.ends conveyor
