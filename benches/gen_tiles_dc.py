#!/usr/bin/env python3
"""Tile DC bench writer"""

import argparse
import re
import sys

DEFAULT = {"w": "2", "l": "0.5", "nf": "2"}
BIAS = 1.65
NAME = re.compile(r"^(nmos|pmos)_([0-9]+)x([0-9]+)((?:_(?:w|l|nf)[0-9p]+)*)(_ring)?$")

TILES = [f"{device}_{rows}x{columns}" for device in ("nmos", "pmos") for rows in range(1, 5) for columns in range(1, 5)]
RING_TILES = [f"{name}_ring" for name in TILES]

SIZES = [
    "w0p3_l0p45_nf1",
    "w0p6_l0p45_nf2",
    "w1p005_l0p6_nf1",
    "w3p15_l0p455_nf3",
    "w5_l10_nf1",
    "w8_l1_nf8",
    "w12_l2_nf2",
    "w36_l0p5_nf4",
]
SIZED = [f"{device}_{array}_{size}" for size in SIZES for device in ("nmos", "pmos") for array in ("1x1", "3x2")]
SIZED += ["pmos_1x1_w0p3_l0p4_nf1", "pmos_3x2_w0p3_l0p4_nf1"]

SETS = {"tiles": TILES + RING_TILES, "sizes": SIZED}


def parse(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"cell name '{name}' is not DEVICE_ROWSxCOLUMNS[_wW][_lL][_nfN][_ring]")
    device, rows, columns, fields, _ = match.groups()
    size = dict(DEFAULT)
    for field in filter(None, fields.split("_")):
        key = "nf" if field.startswith("nf") else field[0]
        size[key] = field[len(key):].replace("p", ".")
    return device, int(rows), int(columns), size


def spice_size(size):
    return f"w={size['w']}u l={size['l']}u ng={size['nf']}"


def deck_text(set_name, cells):
    lines = [
        f"* {set_name}_dc: every unit of every tile against one kit device of the same size",
        f"* written by benches/gen_tiles_dc.py --set {set_name}; do not edit",
        "",
        "* supply and bias",
        "vdd vdd 0 {vdd}",
        f"vgn gn 0 {BIAS}",
        f"vdn dn 0 {BIAS}",
        f"vgp gp vdd -{BIAS}",
        f"vdp dp vdd -{BIAS}",
        "",
    ]

    # one reference device for each device and size
    lines.append("* reference devices")
    references = {}
    for name in cells:
        device, _, _, size = parse(name)
        key = (device, spice_size(size))
        if key not in references:
            tag = f"ref{len(references)}"
            references[key] = tag
            if device == "nmos":
                lines += [f"v{tag} dn d{tag} 0", f"x{tag} d{tag} gn 0 0 sg13_hv_nmos {key[1]}"]
            else:
                lines += [f"v{tag} dp d{tag} 0", f"x{tag} d{tag} gp vdd vdd sg13_hv_pmos {key[1]}"]
    lines.append("")

    probes = []
    for name in cells:
        device, rows, columns, size = parse(name)
        reference = references[(device, spice_size(size))]
        lines.append(f"* tile {name}")
        ports = []
        for r in range(rows):
            for c in range(columns):
                unit = f"{name}_{r}_{c}"
                drain = f"d_{unit}"
                if device == "nmos":
                    lines.append(f"v_{unit} dn {drain} 0")
                    ports += [drain, "gn", "0"]
                else:
                    lines.append(f"v_{unit} dp {drain} 0")
                    ports += [drain, "gp", "vdd"]
                probes.append((unit, reference))
        ports.append("0" if device == "nmos" else "vdd")
        lines.append(f"x_{name} {' '.join(ports)} {name}")
        lines.append("")

    lines += [".control", "op"]
    for unit, reference in probes:
        lines.append(f"let e = abs(100 * (i(v_{unit}) / i(v{reference}) - 1))")
        lines.append('echo "unit_error_pct = $&e"')
    for (device, size), tag in references.items():
        if size == spice_size(DEFAULT):
            lines.append(f"let i_{tag} = abs(i(v{tag})) * 1e6")
            lines.append(f'echo "{device}_unit_ua = $&i_{tag}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", choices=sorted(SETS), default="tiles")
    parser.add_argument("--out")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    args = parser.parse_args()
    cells = SETS[args.set]
    if args.list:
        print(" ".join(cells))
        return
    out = args.out or f"benches/{args.set}_dc.sp"
    text = deck_text(args.set, cells)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"gen_tiles_dc: wrote {out} ({len(cells)} cells)", file=sys.stderr)


if __name__ == "__main__":
    main()
