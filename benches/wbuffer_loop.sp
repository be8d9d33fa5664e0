* wbuffer_loop: the buffer's return ratio, opened at the amplifier's feedback gate, with no load and with 5 pF

* supply and ZN at AGND
vdd vdd 0 {vdd}
vzn zn 0 {agnd}

* Each copy has its feedback gate moved to a port of its own. A 1 MH inductor keeps that gate
* on OUT at DC, and a 1 F capacitor drives it from the AC source, so the loop is open above a few mHz.

* no load
xdut_unloaded vdd 0 zn out_unloaded ibias_unloaded gate_unloaded wbuffer_open
ibias_unloaded vdd ibias_unloaded 10u
lbreak_unloaded out_unloaded gate_unloaded 1meg
cbreak_unloaded gate_unloaded inject_unloaded 1
vinject_unloaded inject_unloaded 0 dc 0 ac 1

* 5 pF
xdut_5pf vdd 0 zn out_5pf ibias_5pf gate_5pf wbuffer_open
ibias_5pf vdd ibias_5pf 10u
cload_5pf out_5pf 0 5p
lbreak_5pf out_5pf gate_5pf 1meg
cbreak_5pf gate_5pf inject_5pf 1
vinject_5pf inject_5pf 0 dc 0 ac 1

.control
ac dec 40 1 10g

* write each return ratio
let t_unloaded = -v(out_unloaded)/v(gate_unloaded)
let t_5pf = -v(out_5pf)/v(gate_5pf)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wbuffer_loop.data t_unloaded t_5pf
.endc
.end
