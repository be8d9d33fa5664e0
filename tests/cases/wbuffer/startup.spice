* W buffer stand-in: a first-order follower with an offset that settles at one rate up and another down

.subckt wbuffer VDD VSS ZN OUT IBIAS params: r_scale=1

* shift the level that OUT settles to
vshift zn_shifted ZN {standin_shift}

* Charge OUT towards it through a resistor chosen by the direction. A test slows one copy in
* a deck by r_scale, so that any copy can give the worst figure.
bsettle zn_shifted OUT i=(v(zn_shifted)-v(OUT))/((v(zn_shifted) > v(OUT) ? standin_r_up : standin_r_down) * r_scale)
cout OUT VSS {standin_c}

* draw a quiescent current and sink the bias
rquiescent VDD VSS 10k
rbias IBIAS VSS 60k
.ends wbuffer
