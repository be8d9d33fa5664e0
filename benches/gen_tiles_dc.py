#!/usr/bin/env python3
"""Tile DC bench writer"""

import argparse
import sys

SIZE = "w=2u l=0.5u ng=2"
BIAS = 1.65


def tile_names():
    for device in ("nmos", "pmos"):
        for rows in range(1, 5):
            for columns in range(1, 5):
                yield device, rows, columns


def deck_text():
    lines = [
        "* tiles_dc: every unit of every tile against one kit device of the same size",
        "* written by benches/gen_tiles_dc.py; do not edit",
        "",
        "* supply and bias",
        "vdd vdd 0 {vdd}",
        f"vgn gn 0 {BIAS}",
        f"vdn dn 0 {BIAS}",
        f"vgp gp vdd -{BIAS}",
        f"vdp dp vdd -{BIAS}",
        "",
        "* reference devices",
        f"vrefn dn drefn 0",
        f"xrefn drefn gn 0 0 sg13_hv_nmos {SIZE}",
        f"vrefp dp drefp 0",
        f"xrefp drefp gp vdd vdd sg13_hv_pmos {SIZE}",
        "",
    ]
    probes = []
    for device, rows, columns in tile_names():
        name = f"{device}_{rows}x{columns}"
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
                probes.append((device, unit))
        ports.append("0" if device == "nmos" else "vdd")
        lines.append(f"x_{name} {' '.join(ports)} {name}")
        lines.append("")

    lines += [".control", "op"]
    for device, unit in probes:
        reference = "vrefn" if device == "nmos" else "vrefp"
        lines.append(f"let e = abs(100 * (i(v_{unit}) / i({reference}) - 1))")
        lines.append('echo "unit_error_pct = $&e"')
    lines += [
        "let n = abs(i(vrefn)) * 1e6",
        "let p = abs(i(vrefp)) * 1e6",
        'echo "nmos_unit_ua = $&n"',
        'echo "pmos_unit_ua = $&p"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/tiles_dc.sp")
    args = parser.parse_args()
    text = deck_text()
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"gen_tiles_dc: wrote {args.out} ({text.count(chr(10))} lines)", file=sys.stderr)


if __name__ == "__main__":
    main()
