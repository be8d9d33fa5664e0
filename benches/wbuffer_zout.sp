* wbuffer_zout: |Zout| to 10 MHz, an AC current into OUT with ZN at AC ground

* supply and ZN held at AGND
vdd vdd 0 {vdd}
vzn zn 0 {agnd}

* buffer with a 1 A AC current into OUT
xdut vdd 0 zn out ibias wbuffer
ibias vdd ibias 10u
iinject 0 out dc 0 ac 1

.control
ac dec 100 1k 10meg

* largest impedance to 10 MHz, the sweep's last point
let impedance = mag(v(out))
meas ac zout_ohm max impedance from=1k to=10meg
.endc
.end
