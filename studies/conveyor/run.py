#!/usr/bin/env python3
"""Conveyor study runs on the generated cell"""

import argparse
import re

import numpy as np

import harness

from sizing import spice

SPEC_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS = ("ff_hot_low", "ss_cold_high")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")
SECTION_C_PF = 10.0


def corners(text):
    """Every row at the five corners and the two crossings."""
    harness.show("corners", harness.evaluate(text, SPEC_CORNERS + CROSSINGS, "corners"))


def operating_point(text, name):
    _, output = harness.run(harness.op_deck(harness.CORNERS[name], text), f"devices-{name}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*@n\.(\S+)\.nsg13_hv_\wmos\[(\w+)\]\s*=\s*(\S+)", line)
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return found, spice.values(output)


def device_table(text):
    """W, L, fingers, drain current and gm of every MOS device at tt."""
    found, values = operating_point(text, "tt")
    sizes = {}
    block = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            block = words[1]
        elif words and words[0].startswith("X") and block in ("conveyor_bias", "conveyor_loop"):
            place = next(index for index, word in enumerate(words) if word in MODELS)
            sizes[(block, words[0])] = (words[place], " ".join(words[place + 1:]))
    print(f"devices: VDD current {1e6 * values['idd']:.1f} uA at tt")
    print("| Cell | Device | Model | Size | Id at tt (uA) | gm at tt (uS) | Vds - Vdsat (mV) |")
    print("|---|---|---|---|---|---|---|")
    for (block, name), (model, size) in sizes.items():
        path = ("xc.xbias." if block == "conveyor_bias" else "xc.xlp.") + name.lower()
        if path in found:
            value = found[path]
            margin = 1e3 * (abs(value["vds"]) - abs(value["vdss"]))
            print(f"| {block} | {name} | {model} | {size} | {1e6 * abs(value['ids']):.2f} | {1e6 * value['gm']:.1f} "
                  f"| {margin:.0f} |")
        else:
            print(f"| {block} | {name} | {model} | {size} | | | |")


def headroom(text):
    """The three MOS devices closest to leaving saturation at each corner, triode devices left out."""
    triode = ("xpt", "xnt")
    for name in SPEC_CORNERS + CROSSINGS:
        found, _ = operating_point(text, name)
        rows = sorted((abs(value["vds"]) - abs(value["vdss"]), path) for path, value in found.items()
                      if not path.endswith(triode))
        print(f"headroom at {name}: " + ", ".join(f"{path} {1e3 * margin:.0f} mV" for margin, path in rows[:3]))


def follow_range(d, error, limit_pct=1.0):
    """The range of Y1 - AGND around 0 where X follows within limit_pct of the step, or 5 mV near 0."""
    inside = np.abs(error) <= np.maximum(limit_pct / 100 * np.abs(d), 5e-4)
    centre = int(np.argmin(np.abs(d)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(d) - 1 and inside[high + 1]:
        high += 1
    return d[low], d[high]


def input_range(text):
    """X against Y1 from 0 V to VDD, and X with Y1 = Y2 swept together, at 1 kohm and 22.1 kohm."""
    for name in SPEC_CORNERS:
        corner = harness.CORNERS[name]
        for load in (1e3, 22.1e3):
            folder, _ = harness.run(harness.range_deck(corner, text, load), f"range-{name}-{load:g}")
            _, up = harness.table(folder / "range_up.txt")
            _, down = harness.table(folder / "range_down.txt")
            data = np.vstack([down[::-1], up[1:]])
            y, sp, sn, cp, cn, agnd = (data[:, index] for index in range(1, 7))
            d = y - agnd
            p_low, p_high = follow_range(d, (sp - agnd) - d)
            n_low, n_high = follow_range(d, (sn - agnd) + d)
            rising = bool(np.all(np.diff(sp) >= -1e-4))
            falling = bool(np.all(np.diff(sn) <= 1e-4))
            common = np.abs(d) <= 0.5 + 1e-9
            shift = 1e3 * max(np.ptp(cp[common] - agnd[common]), np.ptp(cn[common] - agnd[common]))
            print(f"range at {name}, {load:g} ohm: XP follows Y1 from {p_low:+.3f} to {p_high:+.3f} V, XN follows -Y1 "
                  f"from {n_low:+.3f} to {n_high:+.3f} V, XP only rises {rising}, XN only falls {falling} from 0 V to "
                  f"VDD; Y1 = Y2 from AGND - 0.5 V to AGND + 0.5 V moves X by {shift:.3f} mV")


def section_deck(corner, text, vc_above_agnd, transient):
    """IN on Y1 and ZP, ZN on Y3 and the capacitor's top plate, the triode R_M from XP to XN, OUT = ZN unbuffered."""
    cell = text + (harness.ROOT / "cells" / "tuning_resistor.spice").read_text()
    lines = [f"conveyor in a section at {corner.name}", corner.header(), cell, *harness.supplies(),
             "VIN in agnd dc 0 ac 1 pulse(0 10m 100n 1n 1n 1 2)", f"VVC vc agnd {vc_above_agnd}",
             "XC in agnd zn xp xn in zn agnd vdd 0 ib conveyor", "XRM xp xn vc 0 tuning_resistor",
             f"CT zn in {SECTION_C_PF}p", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    if transient:
        lines += ["tran 0.05n 1.2u 0 0.05n", "wrdata section.txt v(xp) v(xn) v(zn) v(agnd)"]
    else:
        lines += ["ac dec 40 10k 100meg", "wrdata section.txt v(zn)"]
    return "\n".join(lines + [".endc", ".end"])


def section(text):
    """The sign of the Z currents at tt, and a 10 mV step at IN at every corner and three VC settings."""
    corner = harness.CORNERS["tt"]
    folder, _ = harness.run(section_deck(corner, text, 1.248, False), "section-ac-tt")
    f, (out,) = harness.complex_columns(folder / "section.txt")
    phase = np.degrees(np.unwrap(np.angle(out)))
    for hz in (1e5, 1e6, 5e6, 18e6):
        index = int(np.argmin(np.abs(f - hz)))
        print(f"section at tt: OUT/IN at {hz / 1e6:g} MHz is {abs(out[index]):.3f} at {phase[index]:+.1f} degrees")
    for name in SPEC_CORNERS:
        for vc in ("1.06", "1.25", "{vdd/2}"):
            folder, _ = harness.run(section_deck(harness.CORNERS[name], text, vc, True),
                                    f"section-step-{name}-{vc.strip('{}/')}")
            _, data = harness.table(folder / "section.txt")
            time, xp, xn, zn, agnd = (data[:, index] for index in range(5))
            late = time > 0.9e-6
            common = 1e3 * (xp[late] + xn[late] - 2 * agnd[late])
            out = 1e3 * (zn[late] - agnd[late])
            print(f"section at {name}, VC = AGND + {vc}: from 0.8 us after the step XP + XN - 2 AGND spans "
                  f"{common.min():.3f} to {common.max():.3f} mV and OUT - AGND {out.min():.3f} to {out.max():.3f} mV")


def stability(text):
    """Gain and phase margin with 0, 30 and 60 fF more at each X, at 22.1 kohm and with X unloaded."""
    for name in SPEC_CORNERS:
        for farads in (0.0, 30e-15, 60e-15):
            cell = harness.with_x_capacitance(text, farads) if farads else text
            folder, _ = harness.run(harness.loop_deck(harness.CORNERS[name], cell, harness.OPEN_LOADS),
                                    f"stability-{name}-{farads * 1e15:.0f}")
            found = harness.open_figures(folder)
            print(f"stability at {name}, {farads * 1e15:.0f} fF more at X: gain margin {found['gm_open_db']:.1f} dB, "
                  f"phase margin {found['pm_open']:.1f} degrees")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    runs = {"corners": corners, "devices": device_table, "headroom": headroom, "range": input_range,
            "stability": stability, "section": section}
    parser.add_argument("run", choices=runs)
    arguments = parser.parse_args()
    runs[arguments.run](harness.CELL.read_text())


if __name__ == "__main__":
    main()
