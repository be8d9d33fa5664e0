#!/usr/bin/env python3
"""Mirror DC bench writer"""

import argparse
import re
import sys

UNIT_UA = 10.0
RATIO = 2
CASCODE_STEP = 0.4
NAME = re.compile(r"^(nmirror|pmirror)_([1-9][0-9]*)x([1-9][0-9]*)$")

TILES = [f"{kind}_{rows}x{columns}" for kind in ("nmirror", "pmirror") for rows in range(1, 5) for columns in range(1, 5)]
MISMATCH_TILES = ["nmirror_1x1", "nmirror_4x4", "pmirror_1x1", "pmirror_4x4"]
DECKS = {"mirror_dc": (TILES, "ratio error of every 1:2 mirror tile"), "mirror_mc": (MISMATCH_TILES, "ratio error of the smallest and largest 1:2 mirror tiles, one figure each")}


def parse(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"mirror tile name '{name}' is not nmirror_RxC or pmirror_RxC")
    kind, rows, columns = match.groups()
    return kind, int(rows), int(columns)


def reference_ua(name):
    _, rows, columns = parse(name)
    return UNIT_UA * rows * columns


def tile_lines(name):
    kind, _, _ = parse(name)
    current = reference_ua(name)
    iref, vcasc, hold, out = (f"{net}_{name}" for net in ("iref", "vcasc", "hold", "out"))
    lines = [f"* tile {name}"]

    # feed the reference and step the cascode gate from it
    if kind == "nmirror":
        lines.append(f"i_{name} vdd {iref} {current:g}u")
        lines.append(f"b_{name} {vcasc} 0 v=v({iref})+{CASCODE_STEP}")
        rail = "0"
    else:
        lines.append(f"i_{name} {iref} 0 {current:g}u")
        lines.append(f"b_{name} {vcasc} 0 v=v({iref})-{CASCODE_STEP}")
        rail = "vdd"

    # hold the output at the reference's drain voltage
    lines.append(f"e_{name} {hold} 0 {iref} 0 1")
    lines.append(f"v_{name} {hold} {out} 0")
    lines.append(f"x_{name} {iref} {out} {vcasc} {rail} {name}")
    lines.append("")
    return lines


def figure_name(deck, name):
    return "ratio_error_pct" if deck == "mirror_dc" else f"{name}_error_pct"


def deck_text(deck):
    cells, title = DECKS[deck]
    lines = [
        f"* {deck}: {title}, with its output held at the reference's drain voltage",
        f"* written by benches/gen_mirror_dc.py --deck {deck}; do not edit",
        "",
        "vdd vdd 0 {vdd}",
        "",
    ]
    for name in cells:
        lines += tile_lines(name)

    # the NMOS output sinks current from hold, the PMOS output sources it
    lines += [".control", "op"]
    for name in cells:
        kind, _, _ = parse(name)
        sign = "" if kind == "nmirror" else "-"
        wanted = RATIO * reference_ua(name)
        lines.append(f"let e = 100 * ({sign}i(v_{name}) / {wanted:g}e-6 - 1)")
        lines.append(f'echo "{figure_name(deck, name)} = $&e"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", choices=sorted(DECKS), default="mirror_dc")
    parser.add_argument("--out")
    parser.add_argument("--list", action="store_true", help="print the tile names and stop")
    args = parser.parse_args()
    cells = DECKS[args.deck][0]
    if args.list:
        print(" ".join(cells))
        return
    out = args.out or f"benches/{args.deck}.sp"
    with open(out, "w") as handle:
        handle.write(deck_text(args.deck))
    print(f"gen_mirror_dc: wrote {out} ({len(cells)} tiles)", file=sys.stderr)


if __name__ == "__main__":
    main()
