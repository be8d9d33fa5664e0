#!/usr/bin/env python3
"""W buffer study runs on the generated cell"""

import argparse
import re

import numpy as np

import harness

from sizing import wbuffer

SPEC_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS = ("ff_hot_low_wcs", "ff_hot_low_bcs", "ss_cold_high_wcs", "ss_cold_high_bcs")
VARIANT_CORNERS = ("ss_hot", "ff_cold", "ff_hot")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")


def corners(text):
    """Every row at the five corners and the four crossings, the follow range and ZN's input capacitance."""
    results = harness.show("corners", harness.evaluate(text, SPEC_CORNERS + CROSSINGS, "corners"))
    for name, row in results.items():
        print(f"input at {name}: C at ZN at 5 MHz {row['c_in_pf']:+.3f} pF with no load, "
              f"{row['c_in_5pf_pf']:+.3f} pF with 5 pF")


def sizes(text):
    """Model and size of every device line of the cell, by instance name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            place = next(index for index, word in enumerate(words) if word in MODELS)
            found[words[0]] = (words[place], " ".join(words[place + 1:]))
    return found


def device_table(text):
    """W, L, fingers, drain current, gm and saturation margin of every device at tt."""
    found, values = harness.operating_point(text, "tt")
    print(f"devices: VDD current {1e6 * values['idd']:.1f} uA, OUT - ZN {1e3 * values['offset']:.3f} mV at tt")
    print("| Device | Model | Size | Id at tt (uA) | gm at tt (uS) | Vds - Vdsat (mV) |")
    print("|---|---|---|---|---|---|")
    for name, (model, size) in sizes(text).items():
        value = found.get(name.lower())
        if value is None:
            print(f"| {name} | {model} | {size} | | | |")
            continue
        margin = 1e3 * (abs(value["vds"]) - abs(value["vdss"]))
        print(f"| {name} | {model} | {size} | {1e6 * abs(value['ids']):.2f} | {1e6 * value['gm']:.1f} | {margin:.0f} |")
    for net in ("gn", "gp", "m", "t", "da", "db", "ea", "vbp", "vci"):
        print(f"node {net.upper()} at tt: {values[f'v(xb.{net})']:.4f} V")


def headroom(text):
    """The three devices closest to leaving saturation at each corner and crossing, ZN at AGND and at
    AGND plus or minus 0.25 V."""
    for name in SPEC_CORNERS + CROSSINGS:
        for shift in ("", "+0.25", "-0.25"):
            found, _ = harness.operating_point(text, name, "{agnd" + shift + "}")
            rows = sorted((abs(value["vds"]) - abs(value["vdss"]), path) for path, value in found.items())
            print(f"headroom at {name}, ZN = AGND{shift or ''}: "
                  + ", ".join(f"{path} {1e3 * margin:.0f} mV" for margin, path in rows[:3]))


def follow(text):
    """The range of ZN - AGND around 0 where |OUT - ZN| stays within 10 mV, at every corner and crossing."""
    for name in SPEC_CORNERS + CROSSINGS:
        corner = harness.CORNERS[name]
        folder, _ = harness.run(harness.dc_deck(corner, text, 0.6), f"follow-{name}")
        low, high = harness.follow_range(folder, corner.agnd)
        print(f"follow at {name}: |OUT - ZN| within 10 mV for ZN - AGND from {low:+.3f} V to {high:+.3f} V "
              f"(swept over plus or minus 0.6 V)")


def replace_line(text, name, new_size):
    """The cell with the size of the named instance replaced."""
    pattern = re.compile(rf"^({name} .*? (?:sg13_hv_nmos|sg13_hv_pmos|cap_cmim)) .*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"{name} is not one line of the cell")
    return pattern.sub(rf"\1 {new_size}", text)


def capacitor(c_pf):
    side = wbuffer.capacitor(c_pf).side_um
    return f"w={side:.3f}u l={side:.3f}u"


def variants_of(text):
    """The sized cell and one change at a time."""
    tail = re.search(r"^XT .* w=([\d.]+)u l=2u", text, re.M)
    if tail is None:
        raise ValueError("the cell has no tail line")
    width = float(tail.group(1))
    extra = "CXG GN 0 25f\nCXP GP 0 25f\n.ends wbuffer"
    return {
        "the sized cell": text,
        "no bridge": "\n".join(line for line in text.splitlines() if not line.startswith("XGG ")) + "\n",
        "bridge 0.4 pF": replace_line(text, "XGG", capacitor(0.4)),
        "feedforward 1.30 pF": replace_line(text, "XCF", capacitor(1.30)),
        "feedforward 1.50 pF": replace_line(text, "XCF", capacitor(1.50)),
        "tail 6 uA less": replace_line(text, "XT", f"w={width - 6:g}u l=2u ng=7"),
        "tail 6 uA more": replace_line(text, "XT", f"w={width + 6:g}u l=2u ng=8"),
        "25 fF more at GN and at GP": text.replace(".ends wbuffer", extra),
    }


def variants(text):
    """The quick rows at the slow hot and both fast corners for each variant."""
    for index, (name, cell) in enumerate(variants_of(text).items()):
        print(f"variant: {name}")
        harness.show(f"variant {index}", harness.evaluate(cell, VARIANT_CORNERS, f"variant{index}", quick=True))


def capacitance(text):
    """The rows at the slow hot and both fast corners with 0, 25, 50 and 100 fF more at each follower gate."""
    for farads in (0.0, 25e-15, 50e-15, 100e-15):
        cell = text.replace(".ends wbuffer", f"CXG GN 0 {farads:g}\nCXP GP 0 {farads:g}\n.ends wbuffer")
        print(f"capacitance: {farads * 1e15:.0f} fF more at GN and at GP")
        harness.show(f"{farads * 1e15:.0f} fF", harness.evaluate(cell if farads else text, VARIANT_CORNERS,
                                                                 f"capacitance{farads * 1e15:.0f}", quick=True))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    runs = {"corners": corners, "devices": device_table, "headroom": headroom, "follow": follow,
            "variants": variants, "capacitance": capacitance}
    parser.add_argument("run", choices=runs)
    arguments = parser.parse_args()
    runs[arguments.run](harness.CELL.read_text())


if __name__ == "__main__":
    main()
