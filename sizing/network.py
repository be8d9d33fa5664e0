"""Tuning network testbench"""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import tempfile
import time

from . import f0, spice

MODELS = spice.KIT / "libs.tech" / "ngspice" / "models"
RAW = "network.raw"
START_HZ = 1e3
STOP_HZ = 200e6
POINTS_PER_DECADE = 60
CAPACITANCE_HZ = 1e6

# MIM rules MIM.a, MIM.f and MIM.g of the kit's layout rules, on the 5 nm grid
MIM_MIN_SIDE_UM = 1.14
MIM_MIN_AREA_UM2 = 1.3
MIM_MAX_AREA_UM2 = 5625.0
GRID_UM = 0.005
CAPACITOR_TOLERANCE = 0.005

# the pole core's capacitor, square units in a square array
ARRAY_SIDE = 4

# largest offset of ZN and across R_M at the operating point
OPERATING_POINT_LIMIT_V = 1e-3


@dataclasses.dataclass(frozen=True)
class Capacitor:
    count: int
    side_um: float
    typical_f: float


@dataclasses.dataclass(frozen=True)
class Array:
    rows: int
    columns: int
    unit_um: float
    typical_f: float

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def side_um(self):
        return self.unit_um


@dataclasses.dataclass(frozen=True)
class Result:
    corner: str
    f0_hz: float
    r_m_ohm: float
    vth_v: float
    c_f: float
    expected_hz: float
    error_pct: float
    seconds: float


def mim_terms(models=MODELS):
    """Return the cap_cmim area (F/um2) and perimeter (F/um) terms at cap_typ from the kit's model files."""
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    corner_text = pathlib.Path(models, "cornerCAP.lib").read_text()
    model_text = pathlib.Path(models, "capacitors_mod.lib").read_text()
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL\s+cap_typ", corner_text, re.M | re.S | re.I)
    area = section and re.search(rf"^\.param\s+cap_carea\s*=\s*{number}\s*$", section.group(1), re.M | re.I)
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text, re.M | re.I)
    perimeter = model and re.search(rf"\bCJSW\s*=\s*{number}", model.group(1), re.I)
    if not (area and perimeter):
        raise spice.SimulationError(f"cannot read the cap_cmim area and perimeter terms under {models}")
    return float(area.group(1)), float(perimeter.group(1))


def capacitor(c_pf, models=MODELS):
    """Choose identical square cap_cmim units whose total at cap_typ is c_pf."""
    if not (math.isfinite(c_pf) and c_pf > 0):
        raise ValueError(f"capacitance {c_pf} pF is not positive")
    area, perimeter = mim_terms(models)
    target = c_pf * 1e-12

    # use the fewest units of the largest allowed size
    side_max = math.sqrt(MIM_MAX_AREA_UM2)
    unit_max = area * side_max**2 + perimeter * 4 * side_max
    count = math.ceil(round(target / unit_max, 9))

    # solve the unit's side on the grid
    share = target / count
    side = (-4 * perimeter + math.sqrt((4 * perimeter) ** 2 + 4 * area * share)) / (2 * area)
    side = round(side / GRID_UM) * GRID_UM
    if side < MIM_MIN_SIDE_UM or side**2 < MIM_MIN_AREA_UM2 or side**2 > MIM_MAX_AREA_UM2 + 1e-9:
        raise ValueError(f"capacitance {c_pf} pF needs a MIM unit of {side:.3f} um, outside the kit's rules")

    typical = count * (area * side**2 + perimeter * 4 * side)
    if abs(typical / target - 1) > CAPACITOR_TOLERANCE:
        raise ValueError(f"{count} units of {side:.3f} um give {typical * 1e12:.4f} pF, not {c_pf} pF")
    return Capacitor(count, side, typical)


def array(c_pf, rows=ARRAY_SIDE, columns=ARRAY_SIDE, models=MODELS):
    """Choose the unit side of a square array of square cap_cmim units whose total at cap_typ is c_pf."""
    if not (math.isfinite(c_pf) and c_pf > 0):
        raise ValueError(f"capacitance {c_pf} pF is not positive")
    for label, value in (("rows", rows), ("columns", columns)):
        if not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
            raise ValueError(f"{label} {value!r} is not a positive whole number")
    if rows != columns:
        raise ValueError(f"a {rows} x {columns} array is not square")
    area, perimeter = mim_terms(models)
    count = rows * columns

    # solve the unit's side on the grid
    share = c_pf * 1e-12 / count
    side = (-4 * perimeter + math.sqrt((4 * perimeter) ** 2 + 4 * area * share)) / (2 * area)
    side = round(round(side / GRID_UM) * GRID_UM, 3)
    if side < MIM_MIN_SIDE_UM or side**2 < MIM_MIN_AREA_UM2 or side**2 > MIM_MAX_AREA_UM2 + 1e-9:
        raise ValueError(f"{c_pf} pF in {rows} x {columns} units needs a MIM unit of {side:.3f} um, "
                         "outside the kit's rules")

    # check the total at cap_typ
    typical = count * (area * side**2 + perimeter * 4 * side)
    if abs(typical / (c_pf * 1e-12) - 1) > CAPACITOR_TOLERANCE:
        raise ValueError(f"{count} units of {side:.3f} um give {typical * 1e12:.4f} pF, not {c_pf} pF")
    return Array(rows, columns, side, typical)


def capacitor_lines(unit, plus, minus):
    return [f"XC{i + 1} {plus} {minus} cap_cmim w={unit.side_um:.3f}u l={unit.side_um:.3f}u"
            for i in range(unit.count)]


def stand_in_lines(reverse_copy=False):
    """The behavioural DD-DXCCII and the ideal W buffer around R_M and C."""
    copy_gain = -1 if reverse_copy else 1
    return [
        "* drive XP and XN in antiphase from Y1 = IN, Y2 = AGND, Y3 = ZN",
        "BXP xp 0 V = v(agnd) + (v(in) - v(agnd)) + (v(zn) - v(agnd))",
        "BXN xnd 0 V = v(agnd) - (v(in) - v(agnd)) - (v(zn) - v(agnd))",
        "",
        "* sense the XN current",
        "VXN xnd xn 0",
        "",
        "* The Zn copy injects into ZN the current that XN delivers into R_M, which puts the",
        "* pole in the left half plane. Zp goes to IN, which the ideal VIN holds, so it is left out.",
        f"FZN agnd zn VXN {copy_gain}",
        "",
        "* Tie ZN to AGND through 1 Tohm so that it has a DC path of its own. This changes T(0)",
        "* by R_M/(2 Tohm), below 1e-8.",
        "RZN zn agnd 1T",
        "",
        "* ideal W buffer",
        "EOUT out agnd zn agnd 1",
    ]


def deck(corner, w_um, l_um, fingers, vc_above_agnd, c_pf, reverse_copy=False):
    """Write the tuning network deck with a behavioural DD-DXCCII."""
    if not (w_um > 0 and l_um > 0 and isinstance(fingers, int) and fingers >= 1):
        raise ValueError(f"W = {w_um} um, L = {l_um} um and {fingers} fingers do not make a device")
    unit = array(c_pf)
    lines = [
        "Tuning network with a behavioural DD-DXCCII",
        corner.header().rstrip("\n"),
        f".param vc_above_agnd={vc_above_agnd:g}",
        "",
        "* bias and drive",
        "VAGND agnd 0 {agnd}",
        "VIN in agnd dc 0 ac 1",
        "VVC vc agnd {vc_above_agnd}",
        "",
        "* tuning resistor and capacitor, MIM bottom plate on IN",
        f"XRM xp vc xn 0 sg13_hv_nmos w={w_um:g}u l={l_um:g}u ng={fingers}",
        *capacitor_lines(unit, "zn", "in"),
        "",
        *stand_in_lines(reverse_copy),
        "",
        ".control",
        "set filetype=binary",
        "op",
        "let r_m_ohm = 1 / @n.xrm.nsg13_hv_nmos[gds]",
        "let vth_v = @n.xrm.nsg13_hv_nmos[vth]",
        "let zn_offset_v = v(zn) - v(agnd)",
        "let rm_offset_v = v(xp) - v(xn)",
        "print r_m_ohm vth_v zn_offset_v rm_offset_v",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"write {RAW} v(out) v(in)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitor_deck(corner, c_pf):
    """Write the deck that measures the capacitor alone under the corner."""
    unit = array(c_pf)
    lines = [
        "Tuning capacitor alone",
        corner.header().rstrip("\n"),
        "",
        "* drive the bottom plate, sense the top plate",
        "VAGND agnd 0 {agnd}",
        "VIN in agnd dc 0 ac 1",
        "VZN zn agnd 0",
        *capacitor_lines(unit, "zn", "in"),
        "",
        ".control",
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        "let c_f = imag(i(vzn) / (v(in) - v(agnd))) / (2 * pi * real(frequency))",
        "print c_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(corner, c_pf):
    """Return C in F under the corner from its own deck."""
    found = spice.values(spice.run(capacitor_deck(corner, c_pf), "capacitor"), ("c_f",))
    if not found["c_f"] > 0:
        raise spice.SimulationError(f"the capacitor deck gave C = {found['c_f']} F")
    return found["c_f"]


def run_deck(text, names=("r_m_ohm", "vth_v", "zn_offset_v", "rm_offset_v")):
    """Run a network deck; return its printed values and the sweep of OUT/IN."""
    base = pathlib.Path(tempfile.mkdtemp(prefix="network-", dir=os.environ.get("SIZING_RUNS") or None))
    output = spice.run(text, "network", keep=True, runs=base)
    folders = [path for path in base.iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise spice.SimulationError(f"expected one run folder in {base}, found {len(folders)}")
    frequencies, response = f0.read_ac(folders[0] / RAW)
    shutil.rmtree(base, ignore_errors=True)
    return spice.values(output, names), frequencies, response


def check_operating_point(found):
    """Fail unless ZN sits on AGND, R_M has no DC voltage across it and R_M is positive."""
    for name in ("zn_offset_v", "rm_offset_v"):
        if not abs(found[name]) <= OPERATING_POINT_LIMIT_V:
            raise spice.SimulationError(f"{name} is {found[name]} V at the operating point, not 0")
    r_m = found["r_m_ohm"]
    if not (math.isfinite(r_m) and r_m > 0):
        raise spice.SimulationError(f"R_M = {r_m} ohm at the operating point")


def simulate(corner, w_um, l_um, fingers, vc_above_agnd, c_pf):
    """Measure f0 of the tuning network under the corner against 2/(R_M C)."""
    start = time.perf_counter()
    found, frequencies, response = run_deck(deck(corner, w_um, l_um, fingers, vc_above_agnd, c_pf))

    # check the operating point
    check_operating_point(found)
    r_m = found["r_m_ohm"]

    # compare f0 with the pole of R_M and C
    c_f = capacitance(corner, c_pf)
    f0_hz = f0.measure(frequencies, response)
    expected_hz = 2 / (2 * math.pi * r_m * c_f)
    error_pct, _ = f0.agreement(f0_hz, expected_hz)
    return Result(corner.name, f0_hz, r_m, found["vth_v"], c_f, expected_hz, error_pct,
                  time.perf_counter() - start)


# the pole core's ports, in the order of its schematic, and the network's nodes on them
CORE_PORTS = ("IN", "ZN", "XP", "XN", "VC", "VSS")
CORE_NODES = ("in", "zn", "xp", "xn", "vc", "0")
CORE_VALUES = ("xp_v", "xn_v", "vc_v", "in_v", "zn_v", "zn_offset_v", "rm_offset_v")
RESISTANCE_HZ = 1e3


@dataclasses.dataclass(frozen=True)
class CoreResult:
    corner: str
    vc_above_agnd: float
    f0_hz: float
    r_m_ohm: float
    c_f: float
    expected_hz: float
    error_pct: float
    operating_point: dict
    seconds: float


def core_deck(corner, netlist, cell, vc_above_agnd):
    """Write the tuning network deck around a pole core netlist whose ports are CORE_PORTS."""
    lines = [
        "Pole core netlist with a behavioural DD-DXCCII",
        corner.header().rstrip("\n"),
        f".include {pathlib.Path(netlist).resolve()}",
        f".param vc_above_agnd={vc_above_agnd:g}",
        "",
        "* bias and drive",
        "VAGND agnd 0 {agnd}",
        "VIN in agnd dc 0 ac 1",
        "VVC vc agnd {vc_above_agnd}",
        "",
        "* the pole core, MIM bottom plate on IN",
        f"XCORE {' '.join(CORE_NODES)} {cell}",
        "",
        *stand_in_lines(),
        "",
        ".control",
        "set filetype=binary",
        "op",
        "let xp_v = v(xp)",
        "let xn_v = v(xn)",
        "let vc_v = v(vc)",
        "let in_v = v(in)",
        "let zn_v = v(zn)",
        "let zn_offset_v = v(zn) - v(agnd)",
        "let rm_offset_v = v(xp) - v(xn)",
        f"print {' '.join(CORE_VALUES)}",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"write {RAW} v(out) v(in)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resistance_deck(corner, netlist, cell, operating_point):
    """Write the deck that takes R_M of a pole core netlist at its operating point, small signal between XP and
    XN with every other port held."""
    point = operating_point
    lines = [
        "Pole core R_M at its operating point",
        corner.header().rstrip("\n"),
        f".include {pathlib.Path(netlist).resolve()}",
        "",
        "* hold every port at the operating point and drive XP",
        f"VIN in 0 dc {point['in_v']:.9g}",
        f"VZN zn 0 dc {point['zn_v']:.9g}",
        f"VXP xp 0 dc {point['xp_v']:.9g} ac 1",
        f"VXN xn 0 dc {point['xn_v']:.9g}",
        f"VVC vc 0 dc {point['vc_v']:.9g}",
        f"XCORE {' '.join(CORE_NODES)} {cell}",
        "",
        ".control",
        f"ac lin 1 {RESISTANCE_HZ:g} {RESISTANCE_HZ:g}",
        "let g_s = real(i(vxn))",
        "print g_s",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_resistance(corner, netlist, cell, operating_point):
    """R_M in ohm from the small-signal conductance between XP and XN at the operating point."""
    found = spice.values(spice.run(resistance_deck(corner, netlist, cell, operating_point), "resistance"),
                         ("g_s",))
    if not (math.isfinite(found["g_s"]) and found["g_s"] > 0):
        raise spice.SimulationError(f"the resistance deck gave a conductance of {found['g_s']} S")
    return 1 / found["g_s"]


def simulate_core(corner, netlist, cell, vc_above_agnd, c_f):
    """Measure f0 of a pole core netlist under the corner against 2/(R_M C), with C given in F."""
    if not (math.isfinite(c_f) and c_f > 0):
        raise ValueError(f"C = {c_f} F is not positive")
    start = time.perf_counter()
    found, frequencies, response = run_deck(core_deck(corner, netlist, cell, vc_above_agnd), CORE_VALUES)

    # check the operating point
    for name in ("zn_offset_v", "rm_offset_v"):
        if not abs(found[name]) <= OPERATING_POINT_LIMIT_V:
            raise spice.SimulationError(f"{name} is {found[name]} V at the operating point, not 0")

    # compare f0 with the pole of R_M and C
    r_m = core_resistance(corner, netlist, cell, found)
    f0_hz = f0.measure(frequencies, response)
    expected_hz = 2 / (2 * math.pi * r_m * c_f)
    error_pct, _ = f0.agreement(f0_hz, expected_hz)
    return CoreResult(corner.name, vc_above_agnd, f0_hz, r_m, c_f, expected_hz, error_pct, found,
                      time.perf_counter() - start)
