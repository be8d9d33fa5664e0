#!/usr/bin/env python3
"""Extracted capacitance of the pole core"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import sys
import tempfile
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from sizing import corners, spice  # noqa: E402

DECK = HERE / "extracted_c.sp"
SIZES = ROOT / "sizing" / "sizes.toml"
MODELS = spice.KIT / "libs.tech" / "ngspice" / "models"
RUNS = pathlib.Path(os.environ.get("POLE_CORE_RUNS", "/tmp/pole-core"))
CELL = "pole_core"
WRAPPER = "core_under_test"
PORTS = ("IN", "ZN", "XP", "XN", "VC", "VSS")
REQUIRED = ("IN", "ZN")
LIMIT_PCT = 2.0
JUDGED_CORNER = "tt"
ELEMENTS = "cdmrx"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ExtractedError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Netlist:
    path: pathlib.Path
    cell: str
    ports: tuple
    lines: tuple


@dataclasses.dataclass(frozen=True)
class Agreement:
    c_f: float
    sizes_f: float
    hand_f: float
    sizes_error_pct: float
    hand_error_pct: float
    limit_pct: float

    @property
    def within(self):
        return abs(self.sizes_error_pct) <= self.limit_pct and abs(self.hand_error_pct) <= self.limit_pct


def logical_lines(text):
    """Lines with continuations joined and comments cut, each with its first line number."""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s(\$|;).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ExtractedError(f"line {number} continues nothing")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


def check_element(number, line):
    """Fail on a device line that a netlist of kit devices and parasitics cannot hold."""
    words = line.split()
    kind = words[0][0].lower()
    if kind not in ELEMENTS:
        raise ExtractedError(f"line {number} is no element of {ELEMENTS.upper()}: {line[:80]!r}")
    positional = [word for word in words[1:] if "=" not in word]
    named = [word for word in words[1:] if "=" in word]
    if named and words.index(named[0]) < len(positional):
        raise ExtractedError(f"line {number} has a node after its parameters: {line[:80]!r}")
    for word in named:
        key, _, value = word.partition("=")
        if not (re.fullmatch(r"[A-Za-z_]\w*", key) and NUMBER.match(value)):
            raise ExtractedError(f"line {number} has an unreadable parameter {word!r}")
    if kind in "cr":
        if len(positional) != 3 or not NUMBER.match(positional[2]):
            raise ExtractedError(f"line {number} is no {kind.upper()} with two nodes and a value: {line[:80]!r}")
    elif len(positional) < 2:
        raise ExtractedError(f"line {number} has no nodes and model: {line[:80]!r}")


def read_netlist(path, cell=CELL):
    """Read and check a netlist that holds the cell as a subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractedError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"cannot read {path}: {error}") from error

    # walk the subcircuits
    ports = None
    inside = None
    kept = []
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside is not None:
                raise ExtractedError(f"{path} line {number}: .subckt inside {inside}")
            words = line.split()
            if len(words) < 2:
                raise ExtractedError(f"{path} line {number}: .subckt without a name")
            inside = words[1]
            if inside.lower() == cell.lower():
                if ports is not None:
                    raise ExtractedError(f"{path} defines {cell} twice")
                ports = tuple(word for word in words[2:] if "=" not in word)
        elif word.startswith(".ends"):
            if inside is None:
                raise ExtractedError(f"{path} line {number}: .ends outside a subcircuit")
            inside = None
        elif word == ".end":
            continue
        elif inside is None:
            raise ExtractedError(f"{path} line {number} lies outside every subcircuit: {line[:80]!r}")
        else:
            try:
                check_element(number, line)
            except ExtractedError as error:
                raise ExtractedError(f"{path}: {error}") from None
        kept.append(line)
    if inside is not None:
        raise ExtractedError(f"{path}: subcircuit {inside} has no .ends")
    if ports is None:
        raise ExtractedError(f"{path} holds no subcircuit {cell}")

    # check the pins
    upper = [port.upper() for port in ports]
    for port in REQUIRED:
        if port not in upper:
            raise ExtractedError(f"{path}: {cell} has no pin {port}")
    if len(set(upper)) != len(upper):
        raise ExtractedError(f"{path}: {cell} names a pin twice")
    unknown = [port for port in ports if port.upper() not in PORTS]
    if unknown:
        raise ExtractedError(f"{path}: {cell} has pins {', '.join(unknown)} beyond {' '.join(PORTS)}")
    return Netlist(path, cell, ports, tuple(kept))


def wrapped(netlist):
    """The netlist with a wrapper whose pins are every pole core port, in a fixed order."""
    lines = [f"* {netlist.path.name}, wrapped for the capacitance deck", *netlist.lines, "",
             f".subckt {WRAPPER} {' '.join(PORTS)}",
             f"XUT {' '.join(port.upper() for port in netlist.ports)} {netlist.cell}",
             f".ends {WRAPPER}"]
    return "\n".join(lines) + "\n"


def corner_named(name):
    found = {corner.name: corner for corner in corners.every()}
    if name not in found:
        raise ExtractedError(f"no corner {name}; the corners are {', '.join(found)}")
    return found[name]


def measure(netlist, corner, runs=None):
    """C between IN and ZN in F, simulated under the corner's model header."""
    if not isinstance(netlist, Netlist):
        netlist = read_netlist(netlist)
    if isinstance(corner, str):
        corner = corner_named(corner)
    base = pathlib.Path(runs or RUNS)
    base.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"extracted-c-{corner.name}-", dir=base))

    # write the header and the netlist beside the deck
    (folder / "corner.lib").write_text(corner.header())
    (folder / "core.spice").write_text(wrapped(netlist))
    try:
        output = spice.run_in(folder, DECK.read_text(), "extracted_c")
        c_f = spice.values(output, ("c_f",))["c_f"]
    except spice.SimulationError as error:
        raise ExtractedError(f"the capacitance deck failed on {netlist.path} at {corner.name}: {error}") from error
    if not (math.isfinite(c_f) and c_f > 0):
        raise ExtractedError(f"{netlist.path} gives C = {c_f} F between IN and ZN at {corner.name}")
    shutil.rmtree(folder, ignore_errors=True)
    return c_f


def evaluate(expression):
    """A product of plain numbers, as the kit writes its corner factors."""
    value = 1.0
    for factor in expression.split("*"):
        if not re.fullmatch(FLOAT, factor.strip()):
            raise ExtractedError(f"cannot evaluate {expression!r}")
        value *= float(factor)
    return value


def terms(cap="typ", models=MODELS):
    """cap_carea of the kit's cap_<cap> section and CJSW of its cmim_core model, by name."""
    models = pathlib.Path(models)
    try:
        corner_text = (models / "cornerCAP.lib").read_text()
        model_text = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise ExtractedError(f"cannot read the kit's capacitor models: {error}") from error

    # the area term of the corner
    section = re.search(rf"^\.LIB\s+cap_{re.escape(cap)}\s*$(.*?)^\.ENDL\s+cap_{re.escape(cap)}\s*$",
                        corner_text, re.M | re.S | re.I)
    if not section:
        raise ExtractedError(f"cornerCAP.lib has no section cap_{cap}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S.*?)\s*$", section.group(1), re.M | re.I)
    if not area:
        raise ExtractedError(f"cornerCAP.lib section cap_{cap} sets no cap_carea")

    # the model's area term must be cap_carea, and its perimeter term a number
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text, re.M | re.S | re.I)
    if not model:
        raise ExtractedError("capacitors_mod.lib has no model cmim_core")
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.I):
        raise ExtractedError("the cmim_core model does not take CJ from cap_carea")
    perimeter = re.search(rf"\bCJSW\s*=\s*({FLOAT})(?=[\s)]|$)", model.group(1), re.I)
    if not perimeter:
        raise ExtractedError("the cmim_core model has no numeric CJSW")
    return {"cap_carea": evaluate(area.group(1)), "CJSW": float(perimeter.group(1))}


def unit_capacitance(w_um, l_um, named):
    """One cap_cmim at 27 C: cap_carea w l + CJSW 2 (w + l), with w and l in um."""
    return named["cap_carea"] * w_um * l_um + named["CJSW"] * 2 * (w_um + l_um)


def read_sizes(path=SIZES):
    """C and the capacitor array from the sizes file."""
    path = pathlib.Path(path)
    try:
        capacitor = tomllib.loads(path.read_text())["capacitor"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ExtractedError(f"cannot read [capacitor] of {path}: {type(error).__name__}: {error}") from error
    for key, kind in (("c_pf", float), ("unit_um", float), ("rows", int), ("columns", int)):
        value = capacitor.get(key)
        if not isinstance(value, kind) or isinstance(value, bool) or not value > 0:
            raise ExtractedError(f"{path}: [capacitor] {key} is {value!r}, not a positive {kind.__name__}")
    return capacitor


def hand_capacitance(sizes, named):
    """The array's C from its unit side and count."""
    unit = sizes["unit_um"]
    return sizes["rows"] * sizes["columns"] * unit_capacitance(unit, unit, named)


def judge(c_f, sizes, named, limit_pct=LIMIT_PCT):
    """C against the sizes file and against the hand calculation."""
    if not (math.isfinite(c_f) and c_f > 0):
        raise ExtractedError(f"C = {c_f} F is not positive")
    sizes_f = sizes["c_pf"] * 1e-12
    hand_f = hand_capacitance(sizes, named)
    return Agreement(c_f, sizes_f, hand_f, (c_f / sizes_f - 1) * 100, (c_f / hand_f - 1) * 100, limit_pct)


def main(argv=None):
    parser = argparse.ArgumentParser(description="C between IN and ZN of a pole core netlist under a corner.")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default=JUDGED_CORNER)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--sizes", default=str(SIZES))
    arguments = parser.parse_args(argv)

    try:
        # simulate C under the corner
        print(f"extracted_c: {arguments.netlist}, cell {arguments.cell}, corner {arguments.corner}", flush=True)
        netlist = read_netlist(arguments.netlist, arguments.cell)
        corner = corner_named(arguments.corner)
        c_f = measure(netlist, corner)
        print(f"c_pf = {c_f * 1e12:.5f}")

        # compare at tt only
        sizes = read_sizes(arguments.sizes)
        named = terms("typ")
        if corner.name != JUDGED_CORNER:
            print(f"extracted_c: measured at {corner.name}; the agreement is judged at {JUDGED_CORNER} only")
            return 0
        agreement = judge(c_f, sizes, named)
    except ExtractedError as error:
        print(f"FAIL   extracted_c cannot run: {error}")
        return 1

    # report the agreement
    print(f"c_sizes_pf = {agreement.sizes_f * 1e12:.5f}")
    print(f"c_hand_pf = {agreement.hand_f * 1e12:.5f}")
    print(f"error_sizes_pct = {agreement.sizes_error_pct:+.3f}")
    print(f"error_hand_pct = {agreement.hand_error_pct:+.3f}")
    print(f"extracted_c: hand calculation {sizes['rows']} x {sizes['columns']} units of {sizes['unit_um']:g} um "
          f"with cap_carea = {named['cap_carea']:g} F/um2 and CJSW = {named['CJSW']:g} F/um")
    verdict = "PASS" if agreement.within else "FAIL"
    print(f"extracted_c: {verdict}, C within {LIMIT_PCT:g} % of sizes.toml and of the hand calculation: "
          f"{agreement.sizes_error_pct:+.3f} % and {agreement.hand_error_pct:+.3f} %")
    return 0 if agreement.within else 1


if __name__ == "__main__":
    sys.exit(main())
