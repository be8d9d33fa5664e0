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
    triode = ("xpt", "xnt", "xkn")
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
            _, data = harness.table(folder / "range.txt")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=("corners", "devices", "headroom", "range"))
    arguments = parser.parse_args()
    text = harness.CELL.read_text()
    {"corners": corners, "devices": device_table, "headroom": headroom, "range": input_range}[arguments.run](text)


if __name__ == "__main__":
    main()
