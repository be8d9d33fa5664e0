"""Design of the tuning network"""

import concurrent.futures
import dataclasses
import math
import pathlib
import tomllib

from . import corners as corner_data
from . import device, equation

# margins on the B1 limits
HIGH_MARGIN = 0.15
LOW_MARGIN = 0.05

# triode device
L_UM = 2.0
W_STEP_UM = 0.5
FINGER_W_MAX_UM = 10.0
PROBE = device.Size(10.0, L_UM, 2)

# capacitor
CAP_DENSITY_F_PER_UM2 = 1.5e-15
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CAPACITORS_PF = (5.0, 7.5, 10.0, 15.0, 20.0)
LOAD_MAX_OHM = 25e3
AREA_MAX_UM2 = 10000.0
BOLTZMANN = 1.380649e-23
NOISE_TEMP_K = 300.0

# operating point that the section's targets refer to
SETTING_HZ = 5e6
F0_LIMIT_PCT = 10.0
SETTINGS = ("vc_min", "vc_5mhz", "vdd")

# shares of A1 other than alpha_n beta_3 gamma, in percent
A1_SHARES_PCT = {"buffer phase at 5 MHz": 5.0, "2 R_x/R_M": 1.5, "X loop lag": 1.0, "C extraction and model": 2.0}
R_ZN_GAIN_DB = 0.2
GAMMA_SHARE_DB = 0.45

# supply current at ff hot, in uA
CURRENT_UA = {"conveyor with its bias": 650.0, "offset servo": 20.0, "W buffer": 540.0}
BUFFER_OFFSET_MV = 14.0


class DesignError(ValueError):
    pass


class InversionError(DesignError):
    pass


def limits(path=corner_data.LIMITS):
    """The specification's limits by row name."""
    rows = {}
    for entry in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
        rows[entry["name"]] = entry
    needed = {"B1_low": "max", "B1_high": "min", "B5": "max", "B6": "max", "A1": "max", "B2_min": "min"}
    for name, bound in needed.items():
        if name not in rows or bound not in rows[name]:
            raise DesignError(f"{path}: row {name} has no {bound}")
    return {
        "f0_low_max_hz": rows["B1_low"]["max"] * 1e6,
        "f0_high_min_hz": rows["B1_high"]["min"] * 1e6,
        "supply_max_ua": rows["B5"]["max"] * 1e3,
        "offset_max_mv": rows["B6"]["max"],
        "a1_max_pct": rows["A1"]["max"],
    }


def cap_factor(corner):
    try:
        return CAP_FACTOR[corner.cap]
    except KeyError:
        raise DesignError(f"corner {corner.name} names an unknown capacitor corner {corner.cap}") from None


def capacitance(c_pf, corner):
    return c_pf * 1e-12 * cap_factor(corner)


def pole_hz(r_m, c_f):
    """f0 = 2/(2 pi R_M C)."""
    return 2.0 / (2.0 * math.pi * r_m * c_f)


def resistance_for(f_hz, c_f):
    return 2.0 / (2.0 * math.pi * f_hz * c_f)


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def round_down(value, step):
    return math.floor(value / step + 1e-9) * step


@dataclasses.dataclass(frozen=True)
class Probe:
    """gds and Vth of the probe device at VC = VDD."""

    corner: object
    size: device.Size
    gate_drive: float
    gds: float
    vth: float

    @property
    def mu_cox(self):
        return equation.mobility(self.gds, self.size.ratio, self.gate_drive, self.vth)


@dataclasses.dataclass(frozen=True)
class Width:
    w_um: float
    raw_um: float
    binding: str


def width_for(c_pf, probes, target_hz):
    """W from equation (3) at VC = VDD, so that f0 reaches target_hz at every probed corner."""
    needed = {}
    for probe in probes:
        r_target = resistance_for(target_hz, capacitance(c_pf, probe.corner))
        overdrive = probe.gate_drive - probe.vth
        if overdrive <= 0:
            raise InversionError(f"{probe.corner.name}: no overdrive at VC = VDD")
        needed[probe.corner.name] = L_UM / (r_target * probe.mu_cox * overdrive)
    binding = max(needed, key=needed.get)
    return Width(round_up(needed[binding], W_STEP_UM), needed[binding], binding)


def fingers_for(w_um):
    """The smallest even finger count with W per finger at most 10 um."""
    fingers = 2
    while w_um / fingers > FINGER_W_MAX_UM + 1e-9:
        fingers += 2
    return fingers


def size_for(w_um):
    return device.Size(w_um, L_UM, fingers_for(w_um))


@dataclasses.dataclass(frozen=True)
class LowEnd:
    vc_min: float
    binding: str
    drives: dict


def vc_min_for(tables, c_pf, target_hz):
    """The highest VC - AGND, on a 10 mV step, with f0 at most target_hz at every corner."""
    drives = {}
    for table in tables:
        drives[table.corner.name] = table.gate_drive_for(resistance_for(target_hz, capacitance(c_pf, table.corner)))
    binding = min(drives, key=drives.get)
    return LowEnd(round(round_down(drives[binding], 0.01), 4), binding, drives)


def overdrives_at(tables, vc_min):
    """VC_MIN - AGND - Vth at every corner; the device must be in inversion."""
    found = {table.corner.name: vc_min - table.threshold(vc_min) for table in tables}
    below = [f"{name} ({value * 1e3:.1f} mV)" for name, value in found.items() if value <= 0]
    if below:
        raise InversionError(f"VC_MIN = AGND + {vc_min:.3f} V leaves the device out of inversion at {', '.join(below)}")
    return found


def setting_drives(table, c_pf, vc_min):
    return {
        "vc_min": vc_min,
        "vc_5mhz": table.gate_drive_for(resistance_for(SETTING_HZ, capacitance(c_pf, table.corner))),
        "vdd": table.top,
    }


@dataclasses.dataclass(frozen=True)
class TradeRow:
    c_pf: float
    area_um2: float
    noise_uv: float
    w_um: float
    fingers: int
    vc_min: float
    load_min_ohm: float
    load_max_ohm: float

    @property
    def allowed(self):
        return self.load_max_ohm <= LOAD_MAX_OHM and self.area_um2 <= AREA_MAX_UM2


def trade_row(c_pf, w_um, tables, target_low_hz):
    """Area, kT/C noise, W and the X loop load R_M/2 for one C."""
    low_end = vc_min_for(tables, c_pf, target_low_hz)
    loads = []
    for table in tables:
        for drive in setting_drives(table, c_pf, low_end.vc_min).values():
            loads.append(table.resistance(drive) / 2)
    c_f = c_pf * 1e-12
    return TradeRow(c_pf, c_f / CAP_DENSITY_F_PER_UM2, math.sqrt(BOLTZMANN * NOISE_TEMP_K / c_f) * 1e6,
                    w_um, fingers_for(w_um), low_end.vc_min, min(loads), max(loads))


def choose_capacitor(rows):
    """The smallest C whose largest R_M/2 and area are both within their limits."""
    for row in sorted(rows, key=lambda row: row.c_pf):
        if row.allowed:
            return row
    raise DesignError(f"no C of {', '.join(f'{row.c_pf:g}' for row in rows)} pF keeps R_M/2 within "
                      f"{LOAD_MAX_OHM / 1e3:g} kohm and the area within {AREA_MAX_UM2:g} um2")


@dataclasses.dataclass(frozen=True)
class Target:
    name: str
    value: float
    unit: str
    formula: str


def targets(corner_rows, limit):
    """The conveyor's, the buffer's and the budgets' targets from the sized network."""
    def largest(setting):
        return max(row.r_m[setting] for row in corner_rows.values())

    def smallest(setting):
        return min(row.r_m[setting] for row in corner_rows.values())

    every_r = [value for row in corner_rows.values() for value in row.r_m.values()]
    load_min, load_max = min(every_r) / 2, max(every_r) / 2
    product_pct = limit["a1_max_pct"] - sum(A1_SHARES_PCT.values())
    r_x = A1_SHARES_PCT["2 R_x/R_M"] / 2 / 100 * smallest("vc_5mhz")
    gain_error = 10 ** (R_ZN_GAIN_DB / 20) - 1
    supply = sum(CURRENT_UA.values())
    margin = limit["supply_max_ua"] - supply
    error_current = limit["offset_max_mv"] / 2 * 1e-3 / (largest("vc_min") / 2)
    servo = BUFFER_OFFSET_MV * 1e-3 / (smallest("vdd") / 2)

    found = [
        Target("x_load_min_ohm", load_min, "ohm", "smallest R_M/2 over the corners and settings"),
        Target("x_load_max_ohm", load_max, "ohm", "largest R_M/2 over the corners and settings"),
        Target("alpha_beta_gamma_tolerance_pct", product_pct, "%",
               "A1 limit less the shares of the buffer's phase, 2 R_x/R_M, the X loop lag and C; "
               "alpha_n beta_3 gamma must lie within 1 plus or minus this"),
        Target("r_x_6mhz_max_ohm", r_x, "ohm", "R_x <= 0.75 % of the smallest R_M at the 5 MHz setting (2 R_x/R_M <= 1.5 %)"),
        Target("r_zn_min_ohm", largest("vc_5mhz") / (2 * gain_error), "ohm",
               "R_zn >= R_M/(2 (10^(0.2/20) - 1)) at the largest R_M of the 5 MHz setting"),
        Target("r_zn_vc_min_ohm", largest("vc_min") / (2 * gain_error), "ohm",
               "the same at the largest R_M at VC_MIN, for information"),
        Target("gamma_min", 10 ** (-GAMMA_SHARE_DB / 20), "", "gamma >= 10^(-0.45/20), the B2 share"),
        Target("supply_ua", supply, "uA", "conveyor with its bias 650 uA + servo 20 uA + W buffer 540 uA, at ff hot"),
        Target("supply_margin_ua", margin, "uA", "B5 limit less the sum above"),
        Target("supply_margin_pct", 100 * margin / limit["supply_max_ua"], "%", "the margin as a share of B5"),
        Target("error_current_max_ua", error_current * 1e6, "uA",
               "error current into ZN (3 sigma) that gives half of B6 through the largest R_M/2 at VC_MIN, without a servo"),
        Target("servo_current_ua", servo * 1e6, "uA",
               "servo current that nulls a 14 mV buffer offset through the smallest R_M/2, at VC = VDD"),
    ]
    return {target.name: target for target in found}


@dataclasses.dataclass
class CornerRow:
    corner: object
    c_f: float
    drives: dict
    r_m: dict
    vth: dict
    mu_cox: dict
    overdrive: float

    def f0_hz(self, setting):
        return pole_hz(self.r_m[setting], self.c_f)


@dataclasses.dataclass
class Design:
    size: device.Size
    c_pf: float
    low_end: LowEnd
    width: Width
    probes: list
    trade: list
    rows: dict
    attempts: list
    agreement: tuple
    targets: dict
    limit: dict

    @property
    def vc_min(self):
        return self.low_end.vc_min

    @property
    def target_high_hz(self):
        return self.limit["f0_high_min_hz"] * (1 + HIGH_MARGIN)

    @property
    def target_low_hz(self):
        return self.limit["f0_low_max_hz"] * (1 - LOW_MARGIN)


def probe(corner):
    """gds and Vth of the probe device at VC = VDD."""
    drives = [round(corner.vdd / 2 - device.GRID_STEP, 6), round(corner.vdd / 2, 6)]
    table = device.measure(corner, [PROBE], drives)[PROBE]
    return Probe(corner, PROBE, table.top, float(table.gds[-1]), float(table.vth[-1]))


def assemble(tables, probes, limit, capacitors=CAPACITORS_PF):
    """The design from device tables by corner name and size, without ngspice."""
    target_high = limit["f0_high_min_hz"] * (1 + HIGH_MARGIN)
    target_low = limit["f0_low_max_hz"] * (1 - LOW_MARGIN)

    # size W for every C, then apply the C rule
    widths = {c_pf: width_for(c_pf, probes, target_high) for c_pf in capacitors}
    trade = []
    for c_pf in capacitors:
        size = size_for(widths[c_pf].w_um)
        trade.append(trade_row(c_pf, size.w_um, [by_size[size] for by_size in tables.values()], target_low))
    chosen = choose_capacitor(trade)
    c_pf = chosen.c_pf
    size = size_for(widths[c_pf].w_um)
    chosen_tables = [by_size[size] for by_size in tables.values()]

    # set VC_MIN and check the overdrive there
    low_end = vc_min_for(chosen_tables, c_pf, target_low)
    overdrive = overdrives_at(chosen_tables, low_end.vc_min)

    # take R_M at the three settings
    rows = {}
    every_attempt = []
    for table in chosen_tables:
        name = table.corner.name
        drives = setting_drives(table, c_pf, low_end.vc_min)
        rows[name] = CornerRow(
            table.corner, capacitance(c_pf, table.corner), drives,
            {setting: table.resistance(drive) for setting, drive in drives.items()},
            {setting: table.threshold(drive) for setting, drive in drives.items()},
            {setting: equation.mobility(1 / table.resistance(drive), size.ratio, drive, table.threshold(drive))
             for setting, drive in drives.items()},
            overdrive[name])
        every_attempt += equation.attempts(table, drives)

    return Design(size, c_pf, low_end, widths[c_pf], probes, trade, rows,
                  every_attempt, equation.agreement(every_attempt), targets(rows, limit), limit)


def build(workers=2):
    """Size the network from ngspice .op data at every corner."""
    limit = limits()
    every = corner_data.every()
    slow = [corner for corner in every if corner.process == "ss"]
    if not slow:
        raise DesignError("the specification names no slow corner for W")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        probes = list(pool.map(probe, slow))
    target_high = limit["f0_high_min_hz"] * (1 + HIGH_MARGIN)
    sizes = [size_for(width_for(c_pf, probes, target_high).w_um) for c_pf in CAPACITORS_PF]
    tables = device.measure_every(every, sizes, workers=workers)
    return assemble(tables, probes, limit)
