#!/usr/bin/env python3
"""Mirror ratio-error sigma in closed form"""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_mirror_dc  # noqa: E402
from sizing import spice  # noqa: E402

MISMATCH = spice.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
PARAMETERS = ("delvto", "factuo", "dw", "dl")
PARAM = re.compile(r"^\s*\.param\s+sg13g2_hv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)\s*$", re.IGNORECASE)
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"(\w+)=([0-9.]+)(u?)")


class HandError(RuntimeError):
    pass


def read_mismatch(text):
    """The kit's per-device mismatch sigmas by device: delvto (V um), factuo (um), dw and dl (m)."""
    found = {"nmos": {}, "pmos": {}}
    for line in text.splitlines():
        match = PARAM.match(line)
        if match and match.group(2).lower() in PARAMETERS:
            try:
                found[match.group(1).lower()][match.group(2).lower()] = float(match.group(3))
            except ValueError:
                raise HandError(f"unreadable mismatch parameter: {line.strip()}") from None
    for device, values in found.items():
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise HandError(f"the mismatch file gives no {', '.join(missing)} for sg13_hv_{device}")
    return found


def reference_unit(netlist):
    """Name, W (um), L (um) and fingers of the first mirror device whose drain is a reference stack node."""
    for line in netlist.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(2).upper().startswith("NR_") and match.group(3).upper() == "IREF":
            size = {key.lower(): float(value) for key, value, _ in SIZE.findall(match.group(7))}
            if not {"w", "l", "ng"} <= size.keys():
                raise HandError(f"the reference unit gives no w, l and ng: {line.strip()}")
            return match.group(1), size["w"], size["l"], int(size["ng"])
    raise HandError("the netlist holds no mirror device with its drain on a reference stack node and its gate on IREF")


def unit_sigma_pct(device, params, width_um, length_um, fingers, gm_over_id):
    """Sigma of one unit's drain current in %, with each finger an independent device as extracted."""
    if fingers < 1 or width_um <= 0 or length_um <= 0 or gm_over_id <= 0:
        raise HandError("the unit needs fingers, W, L and gm/Id above zero")
    kit = params[device]
    finger_width = width_um / fingers
    area = finger_width * length_um
    finger = {
        "threshold": gm_over_id * kit["delvto"] / math.sqrt(area),
        "mobility": kit["factuo"] / math.sqrt(area),
        "length": kit["dl"] / (length_um * 1e-6),
        "width": kit["dw"] / (finger_width * 1e-6),
    }
    terms = {name: 100 * value / math.sqrt(fingers) for name, value in finger.items()}
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def ratio_sigma_pct(unit_pct, reference_units, ratio):
    """Sigma in % of I(OUT)/(ratio I(IREF)) with the reference of reference_units units and the copy of ratio times as many."""
    if reference_units < 1 or ratio <= 0:
        raise HandError("the mirror needs a reference unit and a ratio above zero")
    return unit_pct * math.sqrt(1 / reference_units + 1 / (ratio * reference_units))


def operating_point(tile, netlist_path):
    """gm/Id (1/V) and Id (uA) of the tile's first reference unit at tt with the mirror_dc bias."""
    netlist = pathlib.Path(netlist_path).read_text()
    unit, _, _, _ = reference_unit(netlist)
    kind, _, _ = gen_mirror_dc.parse(tile)
    device = f"@n.x_{tile}.{unit.lower()}.nsg13_hv_{'nmos' if kind == 'nmirror' else 'pmos'}"
    return device_point(f"{tile} reference unit", netlist_path, ["vdd vdd 0 3.3", *gen_mirror_dc.tile_lines(tile)], device)


def device_point(title, netlist_path, bias, device):
    """gm/Id (1/V) and Id (uA) of one kit device, named as ngspice names it, in a netlist biased by `bias` at tt."""
    deck = "\n".join([
        f"* {title} at tt",
        f".lib {spice.KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
        f".include {pathlib.Path(netlist_path).resolve()}",
        ".temp 27",
        *bias,
        ".control",
        "op",
        f"let gm = {device}[gm]",
        f"let id = abs({device}[ids])",
        'echo "gm = $&gm"',
        'echo "id = $&id"',
        ".endc",
        ".end",
    ])
    found = spice.values(spice.run(deck, name="device-op"), ("gm", "id"))
    if found["id"] <= 0:
        raise HandError(f"{device} in the {title} carries no current")
    return found["gm"] / found["id"], found["id"] * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma of a mirror tile's ratio error from the kit's mismatch parameters.")
    parser.add_argument("tile", nargs="?", default="nmirror_1x1")
    parser.add_argument("--netlist", help="the tile's schematic netlist (default build/netlist/TILE.spice)")
    parser.add_argument("--mismatch", default=str(MISMATCH))
    arguments = parser.parse_args(argv)
    kind, rows, columns = gen_mirror_dc.parse(arguments.tile)
    device = "nmos" if kind == "nmirror" else "pmos"
    netlist = pathlib.Path(arguments.netlist or ROOT / "build" / "netlist" / f"{arguments.tile}.spice")

    # read the kit's sigmas and the unit
    print(f"mirror_sigma: reading {arguments.mismatch}", file=sys.stderr)
    params = read_mismatch(pathlib.Path(arguments.mismatch).read_text())
    _, width, length, fingers = reference_unit(netlist.read_text())

    # bias the tile and combine
    print(f"mirror_sigma: operating point of {arguments.tile}", file=sys.stderr)
    gm_over_id, current = operating_point(arguments.tile, netlist)
    unit, terms = unit_sigma_pct(device, params, width, length, fingers, gm_over_id)
    ratio = ratio_sigma_pct(unit, rows * columns, gen_mirror_dc.RATIO)
    print(f"tile = {arguments.tile}")
    print(f"unit = W {width:g} um, L {length:g} um, {fingers} fingers")
    print(f"id_ua = {current:.3f}")
    print(f"gm_over_id = {gm_over_id:.3f}")
    for name, value in terms.items():
        print(f"unit_{name}_pct = {value:.4f}")
    print(f"unit_sigma_pct = {unit:.4f}")
    print(f"ratio_sigma_pct = {ratio:.4f}")


if __name__ == "__main__":
    main()
