Capacitance between IN and ZN of a pole core netlist
* The run folder holds corner.lib, the corner's model header, and core.spice, the netlist under test
* wrapped as core_under_test IN ZN XP XN VC VSS. extracted_c.py writes both.
.include corner.lib
.include core.spice

* drive IN, hold ZN and every other port
VAGND agnd 0 {agnd}
VIN in agnd dc 0 ac 1
VZN zn agnd 0
VXP xp agnd 0
VXN xn agnd 0
VVC vc 0 {vdd}
XCORE in zn xp xn vc 0 core_under_test

.control
ac lin 1 1meg 1meg
let c_f = imag(i(vzn) / (v(in) - v(agnd))) / (2 * pi * real(frequency))
print c_f
.endc
.end
