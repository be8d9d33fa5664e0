#!/usr/bin/env python3
"""Output impedance against f0"""

import math

import spice

CAP = 10e-12
SETTINGS = [
    ("ss -40 C 2.97 V, VC = VDD", 10.9),
    ("VC set for f0 = 5 MHz", 5.0),
    ("ss -40 C 2.97 V, VC = VC_MIN", 1.3),
    ("ff -40 C 3.63 V, VC = VDD", 32.78),
]
BUFFERS = [
    ("140 ohm resistive", 140.0, 1e-15),
    ("20 ohm + 2.205 uH", 20.0, 2.205e-6),
]


def measure(f0_mhz, rbuf, lbuf):
    rm = 2 / (2 * math.pi * f0_mhz * 1e6 * CAP)
    setup = f".param cap={CAP} rm={rm} rbuf={rbuf} lbuf={lbuf}\n"
    return spice.values(spice.run("case3_zout.cir", setup))


def main():
    rows = []
    for buffer, rbuf, lbuf in BUFFERS:
        for setting, f0_mhz in SETTINGS:
            print(f"case 3: {buffer}, f0 = {f0_mhz} MHz", flush=True)
            rows.append((setting, f0_mhz, buffer, measure(f0_mhz, rbuf, lbuf)))

    print()
    print("| Setting | f0 (MHz) | Buffer | Hand Z_buffer x |s/(s+w0)| at 10 MHz (ohm) | |Z_buffer| at 10 MHz, simulated (ohm) | |Z| at 10 MHz, simulated (ohm) | Largest |Z| to 10 MHz, simulated (ohm) | T(1 kHz) | f0 from the phase of OUT/IN (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for setting, f0_mhz, buffer, found in rows:
        hand = 140 * 10 / math.hypot(10, f0_mhz)
        print(f"| {setting} | {f0_mhz:.2f} | {buffer} | {hand:.1f} | {found['zb10']:.1f} | {found['z10']:.1f} | {found['zmax']:.1f} | {found['t_low']:.4f} | {found['f0'] / 1e6:.2f} |")


if __name__ == "__main__":
    main()
