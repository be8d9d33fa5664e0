#!/usr/bin/env python3
"""Tuning range at the fast corners"""

import math

import spice

CORNERS = [
    ("tt", 27, 3.30, 10.0),
    ("ff", -40, 2.97, 9.0),
    ("ff", 125, 2.97, 9.0),
    ("ff", -40, 3.63, 9.0),
    ("ff", 125, 3.63, 9.0),
    ("ss", -40, 2.97, 11.0),
    ("ss", 125, 2.97, 11.0),
]


def resistance(process, temp, vdd, vgs):
    text = spice.run("case4_rm.cir", spice.header(process, temp, vdd, vgs=vgs))
    found = spice.values(text)
    return 1 / found["@n.xm1.nsg13_hv_nmos[gds]"], -1 / found["slope"], found["@n.xm1.nsg13_hv_nmos[vth]"]


def pole_mhz(r_m, cap_pf):
    return 2 / (2 * math.pi * r_m * cap_pf * 1e-12) / 1e6


def gate_drive_for(target_mhz, process, temp, vdd, cap_pf):
    low, high = 0.80, 1.20
    for _ in range(14):
        middle = (low + high) / 2
        if pole_mhz(resistance(process, temp, vdd, middle)[1], cap_pf) > target_mhz:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def main():
    rows = []
    for process, temp, vdd, cap_pf in CORNERS:
        for label, vgs in (("VC_MIN", 1.10), ("VDD", vdd / 2)):
            print(f"case 4: {process} {temp} C {vdd} V, VC = {label}", flush=True)
            r_op, r_sweep, vth = resistance(process, temp, vdd, vgs)
            rows.append((process, temp, vdd, label, vgs, vth, r_op, r_sweep, cap_pf, pole_mhz(r_sweep, cap_pf)))

    bounds = []
    for target in (4.0, 3.6):
        print(f"case 4: searching VC for f0 = {target} MHz at ff 2.97 V", flush=True)
        cold = gate_drive_for(target, "ff", -40, 2.97, 9.0)
        hot = gate_drive_for(target, "ff", 125, 2.97, 9.0)
        bounds.append((target, cold, hot))

    lowered = []
    for target, cold, hot in bounds:
        vgs = math.floor(min(cold, hot) * 100) / 100
        for process, temp, vdd, cap_pf in CORNERS:
            print(f"case 4: {process} {temp} C {vdd} V, VC = AGND + {vgs:.2f} V", flush=True)
            r_sweep = resistance(process, temp, vdd, vgs)[1]
            lowered.append((vgs, process, temp, vdd, r_sweep, pole_mhz(r_sweep, cap_pf)))

    print()
    print("| Process | Temp (C) | VDD (V) | VC | VC - AGND (V) | Vth (V) | R_M from .op gds (kohm) | R_M from +-10 mV sweep (kohm) | C (pF) | f0 (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for process, temp, vdd, label, vgs, vth, r_op, r_sweep, cap_pf, f0 in rows:
        print(f"| {process} | {temp} | {vdd:.2f} | {label} | {vgs:.3f} | {vth:.3f} | {r_op / 1e3:.2f} | {r_sweep / 1e3:.2f} | {cap_pf:.1f} | {f0:.2f} |")

    print()
    print("| Target f0 (MHz) | VC - AGND at ff -40 C 2.97 V (V) | VC - AGND at ff 125 C 2.97 V (V) |")
    print("|---|---|---|")
    for target, cold, hot in bounds:
        print(f"| {target:.1f} | {cold:.3f} | {hot:.3f} |")

    print()
    print("| VC - AGND (V) | Corner | R_M (kohm) | f0 (MHz) |")
    print("|---|---|---|---|")
    for vgs, process, temp, vdd, r_sweep, f0 in lowered:
        print(f"| {vgs:.2f} | {process} {temp} C {vdd:.2f} V | {r_sweep / 1e3:.1f} | {f0:.2f} |")


if __name__ == "__main__":
    main()
