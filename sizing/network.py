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

# largest offset of ZN and across R_M at the operating point
OPERATING_POINT_LIMIT_V = 1e-3


@dataclasses.dataclass(frozen=True)
class Capacitor:
    count: int
    side_um: float
    typical_f: float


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


def capacitor_lines(unit, plus, minus):
    return [f"XC{i + 1} {plus} {minus} cap_cmim w={unit.side_um:.3f}u l={unit.side_um:.3f}u"
            for i in range(unit.count)]


def deck(corner, w_um, l_um, fingers, vc_above_agnd, c_pf, reverse_copy=False):
    """Write the tuning network deck with a behavioural DD-DXCCII."""
    if not (w_um > 0 and l_um > 0 and isinstance(fingers, int) and fingers >= 1):
        raise ValueError(f"W = {w_um} um, L = {l_um} um and {fingers} fingers do not make a device")
    unit = capacitor(c_pf)
    copy_gain = -1 if reverse_copy else 1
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
    unit = capacitor(c_pf)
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


def run_deck(text):
    """Run a network deck; return its printed values and the sweep of OUT/IN."""
    base = pathlib.Path(tempfile.mkdtemp(prefix="network-", dir=os.environ.get("SIZING_RUNS") or None))
    output = spice.run(text, "network", keep=True, runs=base)
    folders = [path for path in base.iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise spice.SimulationError(f"expected one run folder in {base}, found {len(folders)}")
    frequencies, response = f0.read_ac(folders[0] / RAW)
    shutil.rmtree(base, ignore_errors=True)
    return spice.values(output, ("r_m_ohm", "vth_v", "zn_offset_v", "rm_offset_v")), frequencies, response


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
