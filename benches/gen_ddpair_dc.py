#!/usr/bin/env python3
"""DD pair DC bench writer"""

import argparse
import re
import sys

HALF_UA = 10.0
COMMON_MODE = 1.65
DRAIN_BELOW_VDD = 0.8
STEP_MV = 1.0
PAIRS = (1, 2, 3)
PORTS = ["G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "DP", "DN", "S1", "S2", "S3", "VSS"]
NAME = re.compile(r"^ddpair_([1-9][0-9]*)x([1-9][0-9]*)$")

TILES = [f"ddpair_{rows}x{columns}" for rows in range(1, 5) for columns in range(1, 5)]
MISMATCH_TILES = ["ddpair_1x1", "ddpair_4x4"]
DECKS = {
    "ddpair_dc": (TILES, "transconductance of each pair of every DD pair tile"),
    "ddpair_mc": (MISMATCH_TILES, "input offset of each pair of the smallest and largest DD pair tiles"),
}


def parse(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"DD pair tile name '{name}' is not ddpair_RxC")
    return int(match.group(1)), int(match.group(2))


def tail_ua(name):
    """Tail current of one pair: two devices of two halves in every group."""
    rows, columns = parse(name)
    return 4 * HALF_UA * rows * columns


def instance_lines(name, pair):
    """One copy of the tile with only `pair` biased and driven; the other tails carry nothing."""
    tag = f"{name}_{pair}"
    nets = {port: "cm" for port in PORTS[:6]}
    nets[f"G{pair}P"], nets[f"G{pair}N"] = f"gp_{tag}", f"gn_{tag}"
    nets.update({"DP": f"dp_{tag}", "DN": f"dn_{tag}", "VSS": "0"})
    for k in PAIRS:
        nets[f"S{k}"] = f"s{k}_{tag}"
    lines = [f"* tile {name}, pair {pair}"]

    # drive the pair about the common mode
    lines.append(f"e_{tag}_p gp_{tag} cm dm 0 0.5")
    lines.append(f"e_{tag}_n gn_{tag} cm dm 0 -0.5")

    # hold the drains and feed the tails
    lines.append(f"v_{tag}_p drain dp_{tag} 0")
    lines.append(f"v_{tag}_n drain dn_{tag} 0")
    for k in PAIRS:
        current = tail_ua(name) if k == pair else 0
        lines.append(f"i_{tag}_{k} s{k}_{tag} 0 {current:g}u")
    lines.append(f"x_{tag} {' '.join(nets[port] for port in PORTS)} {name}")
    lines.append("")
    return lines


def difference(tag):
    return f"(i(v_{tag}_p) - i(v_{tag}_n))"


def deck_text(deck):
    cells, title = DECKS[deck]
    lines = [
        f"* {deck}: {title}, with the drains held and each pair biased from its own tail",
        f"* written by benches/gen_ddpair_dc.py --deck {deck}; do not edit",
        "",
        "vdd vdd 0 {vdd}",
        f"vcm cm 0 {COMMON_MODE}",
        f"vdrain drain 0 {{vdd - {DRAIN_BELOW_VDD}}}",
        "vdm dm 0 0",
        "",
    ]
    for name in cells:
        for pair in PAIRS:
            lines += instance_lines(name, pair)

    # sweep the differential input over minus one step, zero and plus one step
    step = STEP_MV / 1000
    lines += [".control", f"dc vdm {-step:g} {step:g} {step:g}"]
    for name in cells:
        for pair in PAIRS:
            lines.append(f"let sweep_{name}_{pair} = {difference(f'{name}_{pair}')}")

    # print the figures
    for name in cells:
        for pair in PAIRS:
            tag = f"{name}_{pair}"
            lines.append(f"let gm_{tag} = (sweep_{tag}[2] - sweep_{tag}[0]) / {2 * step:g}")
        gms = [f"gm_{name}_{pair}" for pair in PAIRS]
        if deck == "ddpair_dc":
            mean = f"(({' + '.join(gms)}) / 3)"
            lines.append(f"let high = max(max({gms[0]}, {gms[1]}), {gms[2]})")
            lines.append(f"let low = min(min({gms[0]}, {gms[1]}), {gms[2]})")
            lines.append(f"let spread = 100 * (high - low) / {mean}")
            lines.append('echo "gm_spread_pct = $&spread"')
        else:
            for pair in PAIRS:
                tag = f"{name}_{pair}"
                lines.append(f"let offset = 1000 * sweep_{tag}[1] / gm_{tag}")
                lines.append(f'echo "{name}_offset{pair}_mv = $&offset"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", choices=sorted(DECKS), default="ddpair_dc")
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
    print(f"gen_ddpair_dc: wrote {out} ({len(cells)} tiles)", file=sys.stderr)


if __name__ == "__main__":
    main()
