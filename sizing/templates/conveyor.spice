* conveyor: DD-DXCCII, two X loops with their Z copies and a shared bias from IBIAS
* ${note}
* ${summary}

.subckt conveyor_bias IBIAS VBP VCP VCN VCI VFN VFP VDD VSS
* take the reference from IBIAS
XR IBIAS IBIAS VSS VSS sg13_hv_nmos ${ref}

* bias the PMOS current sources
XSP VBP IBIAS VSS VSS sg13_hv_nmos ${sink}
XDP VBP VBP VDD VDD sg13_hv_pmos ${pref}

* bias the PMOS cascodes above a triode device
XSC VCP IBIAS VSS VSS sg13_hv_nmos ${sink}
XPT PC VCP VDD VDD sg13_hv_pmos ${pcas_triode}
XPD VCP VCP PC VDD sg13_hv_pmos ${pcas_diode}

* bias the NMOS cascodes above a triode device
XPC VCN VBP VDD VDD sg13_hv_pmos ${source}
XND VCN VCN NC VSS sg13_hv_nmos ${ncas_diode}
XNT NC VCN VSS VSS sg13_hv_nmos ${ncas_triode}

* Hold both cascode gates at AC ground. The output cascodes couple X into them, and without these
* capacitors a loop with X unloaded has no gain margin.
XBP VCP VDD cap_cmim ${bypass}
XBN VCN VSS cap_cmim ${bypass}

* bias the input cascodes just below VDD
XSI VCI IBIAS VSS VSS sg13_hv_nmos ${sink}
XDI VCI VCI VDD VDD sg13_hv_pmos ${icas_diode}

* replicate the output NMOS and the floating NMOS
XPF VFN VBP VDD VDD sg13_hv_pmos ${replica_source}
XNF VFN VFN RN VSS sg13_hv_nmos ${fsn_replica}
XNO RN RN VSS VSS sg13_hv_nmos ${outn_replica}

* replicate the output PMOS and the floating PMOS
XSF VFP IBIAS VSS VSS sg13_hv_nmos ${replica_sink}
XPF2 VFP VFP RP VDD sg13_hv_pmos ${fsp_replica}
XPO RP RP VDD VDD sg13_hv_pmos ${outp_replica}
.ends conveyor_bias

.subckt conveyor_loop P1 M1 P2 M2 P3 M3 X Z VBN VBP VCP VCN VCI VFN VFP VDD VSS
* pair 1 with its own tails, degeneration and cascodes
XA1 DA1 P1 SA1 VSS sg13_hv_nmos ${input}
XB1 DB1 M1 SB1 VSS sg13_hv_nmos ${input}
XR1 SA1 SB1 VSS rppd ${degeneration}
XTA1 SA1 VBN VSS VSS sg13_hv_nmos ${tail}
XTB1 SB1 VBN VSS VSS sg13_hv_nmos ${tail}
XQA1 FA VCI DA1 VSS sg13_hv_nmos ${icas}
XQB1 FB VCI DB1 VSS sg13_hv_nmos ${icas}

* pair 2
XA2 DA2 P2 SA2 VSS sg13_hv_nmos ${input}
XB2 DB2 M2 SB2 VSS sg13_hv_nmos ${input}
XR2 SA2 SB2 VSS rppd ${degeneration}
XTA2 SA2 VBN VSS VSS sg13_hv_nmos ${tail}
XTB2 SB2 VBN VSS VSS sg13_hv_nmos ${tail}
XQA2 FA VCI DA2 VSS sg13_hv_nmos ${icas}
XQB2 FB VCI DB2 VSS sg13_hv_nmos ${icas}

* pair 3, fed back from X
XA3 DA3 P3 SA3 VSS sg13_hv_nmos ${input}
XB3 DB3 M3 SB3 VSS sg13_hv_nmos ${input}
XR3 SA3 SB3 VSS rppd ${degeneration}
XTA3 SA3 VBN VSS VSS sg13_hv_nmos ${tail}
XTB3 SB3 VBN VSS VSS sg13_hv_nmos ${tail}
XQA3 FA VCI DA3 VSS sg13_hv_nmos ${icas}
XQB3 FB VCI DB3 VSS sg13_hv_nmos ${icas}

* fold into the PMOS cascodes
XFA FA VBP VDD VDD sg13_hv_pmos ${fold}
XFB FB VBP VDD VDD sg13_hv_pmos ${fold}
XCA GP VCP FA VDD sg13_hv_pmos ${pcas}
XCB DB VCP FB VDD sg13_hv_pmos ${pcas}

* set the output current with a floating source, and its dummy
XFP GN VFP GP VDD sg13_hv_pmos ${fsp}
XFN GP VFN GN VSS sg13_hv_nmos ${fsn}

* tie the two output gates together at high frequency
XGG GP GN cap_cmim ${bridge}
XDP DM VFP DB VDD sg13_hv_pmos ${fsp}
XDN DB VFN DM VSS sg13_hv_nmos ${fsn}

* mirror B into A through NMOS cascodes
XCNA GN VCN NA VSS sg13_hv_nmos ${ncas}
XCNB DM VCN NB VSS sg13_hv_nmos ${ncas}
XMA NA DM VSS VSS sg13_hv_nmos ${mirror}
XMB NB DM VSS VSS sg13_hv_nmos ${mirror}

* drive X
XOP OP GP VDD VDD sg13_hv_pmos ${outp}
XOPC X VCP OP VDD sg13_hv_pmos ${outp_cascode}
XON ON GN VSS VSS sg13_hv_nmos ${outn}
XONC X VCN ON VSS sg13_hv_nmos ${outn_cascode}

* copy the X current to Z
XZP ZS GP VDD VDD sg13_hv_pmos ${outp}
XZPC Z VCP ZS VDD sg13_hv_pmos ${outp_cascode}
XZN ZR GN VSS VSS sg13_hv_nmos ${outn}
XZNC Z VCN ZR VSS sg13_hv_nmos ${outn_cascode}

* compensate from X into the NMOS cascode source
XCC X NA cap_cmim ${cc}
.ends conveyor_loop

.subckt conveyor Y1 Y2 Y3 XP XN ZP ZN AGND VDD VSS IBIAS
XBIAS IBIAS VBP VCP VCN VCI VFN VFP VDD VSS conveyor_bias
XLP Y1 Y2 Y3 AGND AGND XP XP ZP IBIAS VBP VCP VCN VCI VFN VFP VDD VSS conveyor_loop
XLN Y2 Y1 AGND Y3 AGND XN XN ZN IBIAS VBP VCP VCN VCI VFN VFP VDD VSS conveyor_loop
.ends conveyor
