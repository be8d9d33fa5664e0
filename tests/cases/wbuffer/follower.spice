* W buffer stand-in: a two-pole follower loop behind an output resistance

.subckt wbuffer VDD VSS ZN OUT IBIAS params: c1_scale=1

* hold an internal reference at AGND and add the input offset
vreference ref VSS {agnd}
voffset zn_offset ZN {standin_offset}

* Amplify the error between ZN and OUT into the first pole. A test slows one copy in a deck
* by c1_scale, so that either copy can give the worse figure.
gamplifier ref n1 zn_offset OUT {standin_gm}
r1 n1 ref {standin_r1}
c1 n1 ref {standin_c1 * c1_scale}

* Set the second pole's resistor by the direction of ZN from AGND, so that a step up and a
* step down can ring differently. No current flows in it at rest, so the switch is smooth.
e2 n2_in ref n1 ref 1
b2 n2_in n2 i=(v(n2_in)-v(n2))/(v(ZN) > agnd ? standin_r2_up : standin_r2_down)
c2 n2 ref {standin_c2}

* drive OUT through the output resistance
eoutput n_out ref n2 ref 1
routput n_out OUT {standin_ro}

* draw the quiescent current and sink the bias
iquiescent VDD VSS {standin_iq}
rbias IBIAS VSS 60k
.ends wbuffer
