* wbuffer_dc: supply current and offset with ZN at AGND and no load

* supply, ZN at AGND and the bias taken from VDD
vdd vdd 0 {vdd}
vzn zn 0 {agnd}
ibias vdd ibias 10u
xdut vdd 0 zn out ibias wbuffer

.control
op

* supply current with IBIAS, and OUT - ZN with its sign
let iq = -i(vdd) * 1e6
let offset = (v(out) - v(zn)) * 1e3
echo "iq_ua = $&iq"
echo "offset_mv = $&offset"
.endc
.end
