#!/usr/bin/env python3
"""DD pair offset sigma in closed form"""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_ddpair_dc  # noqa: E402
import mirror_sigma  # noqa: E402
from mirror_sigma import HandError  # noqa: E402


def device_halves(netlist, gate):
    """Names, W (um), L (um) and fingers of every device line whose gate is `gate`, all of one size."""
    halves = []
    for line in netlist.splitlines():
        match = mirror_sigma.DEVICE.match(line.strip())
        if match and match.group(3).upper() == gate.upper() and match.group(6).lower() == "sg13_hv_nmos":
            size = {key.lower(): float(value) for key, value, _ in mirror_sigma.SIZE.findall(match.group(7))}
            if not {"w", "l", "ng"} <= size.keys():
                raise HandError(f"a half of {gate} gives no w, l and ng: {line.strip()}")
            halves.append((match.group(1), size["w"], size["l"], int(size["ng"])))
    if not halves:
        raise HandError(f"the netlist holds no sg13_hv_nmos with its gate on {gate}")
    if len({half[1:] for half in halves}) != 1:
        raise HandError(f"the halves of {gate} differ in size")
    return halves


def offset_sigma_mv(params, halves, gm_over_id):
    """Sigma in mV of a pair's input offset, from the current sigma of one device of these halves."""
    _, width, length, fingers = halves[0]
    count = len(halves)
    device, _ = mirror_sigma.unit_sigma_pct("nmos", params, width * count, length, fingers * count, gm_over_id)
    return math.sqrt(2) * device / 100 / gm_over_id * 1000


def operating_point(tile, netlist_path, pair=1):
    """gm/Id (1/V) and Id (uA) of the first half of the pair's positive device at tt with the bench's bias."""
    netlist = pathlib.Path(netlist_path).read_text()
    half = device_halves(netlist, f"G{pair}P")[0][0]
    device = f"@n.x_{tile}_{pair}.{half.lower()}.nsg13_hv_nmos"
    bias = [
        "vdd vdd 0 3.3",
        f"vcm cm 0 {gen_ddpair_dc.COMMON_MODE}",
        f"vdrain drain 0 {3.3 - gen_ddpair_dc.DRAIN_BELOW_VDD}",
        "vdm dm 0 0",
        *gen_ddpair_dc.instance_lines(tile, pair),
    ]
    return mirror_sigma.device_point(f"{tile} pair {pair}", netlist_path, bias, device)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma of a DD pair's input offset from the kit's mismatch parameters.")
    parser.add_argument("tile", nargs="?", default="ddpair_1x1")
    parser.add_argument("--pair", type=int, choices=gen_ddpair_dc.PAIRS, default=1)
    parser.add_argument("--netlist", help="the tile's schematic netlist (default build/netlist/TILE.spice)")
    parser.add_argument("--mismatch", default=str(mirror_sigma.MISMATCH))
    arguments = parser.parse_args(argv)
    gen_ddpair_dc.parse(arguments.tile)
    netlist = pathlib.Path(arguments.netlist or ROOT / "build" / "netlist" / f"{arguments.tile}.spice")

    # read the kit's sigmas and the device
    print(f"ddpair_sigma: reading {arguments.mismatch}", file=sys.stderr)
    params = mirror_sigma.read_mismatch(pathlib.Path(arguments.mismatch).read_text())
    halves = device_halves(netlist.read_text(), f"G{arguments.pair}P")
    _, width, length, fingers = halves[0]

    # bias the pair and combine
    print(f"ddpair_sigma: operating point of {arguments.tile}", file=sys.stderr)
    gm_over_id, current = operating_point(arguments.tile, netlist, arguments.pair)
    sigma = offset_sigma_mv(params, halves, gm_over_id)
    print(f"tile = {arguments.tile}")
    print(f"device = {len(halves)} halves of W {width:g} um, L {length:g} um, {fingers} fingers")
    print(f"id_ua = {current:.3f}")
    print(f"gm_over_id = {gm_over_id:.3f}")
    print(f"offset_sigma_mv = {sigma:.4f}")


if __name__ == "__main__":
    main()
