* wbuffer: class-AB W buffer, a follower pair in an error amplifier's loop, biased from IBIAS
* ${note}
* ${summary}

.subckt wbuffer VDD VSS ZN OUT IBIAS
* take the reference from IBIAS
XR IBIAS IBIAS VSS VSS sg13_hv_nmos ${ref}

* bias the PMOS sources
XSB VBP IBIAS VSS VSS sg13_hv_nmos ${bias_sink}
XPB VBP VBP VDD VDD sg13_hv_pmos ${bias_diode}

* bias the input cascodes below VDD
XSC VCI IBIAS VSS VSS sg13_hv_nmos ${bias_sink}
XPC VCI VCI VDD VDD sg13_hv_pmos ${cascode_diode}

* compare ZN with OUT in a cascoded NMOS pair
XT T IBIAS VSS VSS sg13_hv_nmos ${tail}
XIN DA ZN T VSS sg13_hv_nmos ${input}
XFB DB OUT T VSS sg13_hv_nmos ${input}
XCA EA VCI DA VSS sg13_hv_nmos ${input_cascode}
XCB GN VCI DB VSS sg13_hv_nmos ${input_cascode}

* mirror the ZN side into the NMOS follower's gate
XMA EA EA VDD VDD sg13_hv_pmos ${mirror}
XMB GN EA VDD VDD sg13_hv_pmos ${mirror}

* feed the class-AB stack between the follower gates
XF GN VBP VDD VDD sg13_hv_pmos ${feed}
XDN GN GN M VSS sg13_hv_nmos ${stack_n}
XDP GP GP M M sg13_hv_pmos ${stack_p}
XK GP IBIAS VSS VSS sg13_hv_nmos ${stack_sink}

* drive OUT with the follower pair
XON VDD GN OUT VSS sg13_hv_nmos ${out_n}
XOP VSS GP OUT OUT sg13_hv_pmos ${out_p}

* tie the follower gates together at high frequency
XGG GN GP cap_cmim ${bridge}

* carry ZN onto the NMOS follower's gate
XCF ZN GN cap_cmim ${cf}
.ends wbuffer
