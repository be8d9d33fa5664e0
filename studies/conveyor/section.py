#!/usr/bin/env python3
"""The conveyor in a section with the tuning network"""

import numpy as np

import harness

VC_ABOVE_AGND = 1.248
C_PF = 10.0


def deck(corner):
    """IN on Y1 and ZP, ZN on Y3 and the capacitor's top plate, R_M between XP and XN, OUT = ZN unbuffered."""
    cell = harness.CELL.read_text() + (harness.ROOT / "cells" / "tuning_resistor.spice").read_text()
    return "\n".join([
        f"conveyor in a section at {corner.name}", corner.header(), cell, *harness.supplies(),
        "VIN in agnd dc 0 ac 1 pulse(0 10m 100n 1n 1n 1 2)",
        f"VVC vc agnd {VC_ABOVE_AGND}",
        "XC in agnd zn xp xn in zn agnd vdd 0 ib conveyor",
        "XRM xp xn vc 0 tuning_resistor",
        f"CT zn in {C_PF}p",
        ".control", "op", "print v(zn)-v(agnd) v(xp)-v(agnd) v(xn)-v(agnd)",
        "ac dec 40 10k 100meg", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata section_ac.txt v(zn)",
        "tran 1n 1.5u", "wrdata section_tran.txt v(zn) v(agnd)",
        ".endc", ".end"])


def main():
    corner = harness.CORNERS["tt"]
    folder, output = harness.run(deck(corner), "section-tt")
    print("\n".join(line for line in output.splitlines() if line.startswith("v(")))
    f, (out,) = harness.complex_columns(folder / "section_ac.txt")
    phase = np.degrees(np.unwrap(np.angle(out)))
    for hz in (1e5, 1e6, 5e6, 18e6):
        index = int(np.argmin(np.abs(f - hz)))
        print(f"section: OUT/IN at {hz / 1e6:g} MHz is {abs(out[index]):.3f} at {phase[index]:+.1f} degrees")
    crossing = np.nonzero((phase[:-1] >= 90) & (phase[1:] < 90))[0]
    if len(crossing):
        index = crossing[0]
        weight = (phase[index] - 90) / (phase[index] - phase[index + 1])
        f0 = np.exp(np.log(f[index]) + weight * np.log(f[index + 1] / f[index]))
        print(f"section: the phase falls through +90 degrees at {f0 / 1e6:.3f} MHz")
    else:
        print("section: the phase never falls through +90 degrees")
    _, data = harness.table(folder / "section_tran.txt")
    time, step = data[:, 0], data[:, 1] - data[:, 2]
    late = step[time > 1.2e-6]
    print(f"section: 1.1 us after a 10 mV step at IN, OUT - AGND lies between {1e3 * late.min():.3f} and "
          f"{1e3 * late.max():.3f} mV")


if __name__ == "__main__":
    main()
