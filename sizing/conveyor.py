"""Sizing of the conveyor"""

import concurrent.futures
import dataclasses
import math

from . import corners as corner_data
from . import device, network, spice

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# currents in uA
REFERENCE_UA = 10.0
BIAS_UA = 5.0
BIAS_BRANCHES = 4

# the two replica branches run at 6 uA so that the NMOS floating-source replica stays above the kit's 0.30 um
REPLICA_UA = 6.0
REPLICA_BRANCHES = 2
TAIL_UA = 20.0
CASCODE_UA = 20.0
FOLD_UA = 3 * TAIL_UA + CASCODE_UA

# 20 uA tails with 4.5 kohm between the sources, more than the study's 2.1 kohm, so that Gm1 spreads less
# over the corners and the compensation that the fast corners need costs less R_x at ss_hot
DEGENERATION_V = 0.09
RPPD_W_UM = 1.0

# rows of the block and the margin kept on each
RX_HZ = 6e6
RX_HIGH_HZ = 18e6
ALPHA_HZ = 5e6
GAIN_LOAD_OHM = 270.0
LAG_LOAD_OHM = 1e3
ALPHA_LOAD_OHM = 3e3
ALPHA_ERROR_PCT = 3.0
GAIN_ERROR_PCT = 1.0
LAG_MAX_DEG = 20.0
PHASE_MARGIN_DEG = 45.0
CURRENT_MAX_UA = 650.0
MARGIN = 0.10

# compensation, the gate bridge and the cascode bias bypass, chosen by simulation; Cc must also lie
# inside the window that the hand model gives
CC_PF = 0.195
BRIDGE_PF = 0.4
BYPASS_PF = 0.6

# cascode bias triode devices, W/L as a share of their diode's, chosen by simulation for headroom
PCAS_TRIODE_RATIO = 0.08
NCAS_TRIODE_RATIO = 0.0625
TRIODE_W_UM = {"p": 1.0, "n": 0.5}

GRID_UM = 0.005
MIN_W_UM = 0.30
FINGER_UM = {"default": 10.0, "output": 5.0, "matched": 5.0}
OUTPUT_STEP_UA = 0.5


class ConveyorError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Group:
    """A device class: kind, L, current density I/(W/L) in uA, and the probe's source and drain."""

    kind: str
    l_um: float
    density_ua: float
    probe_ua: float
    source: str
    drain: str
    finger: str = "default"


# each probe potential is an expression of vdd and agnd, near the study's operating point
GROUPS = {
    "reference": Group("n", 2.0, 2.0, REFERENCE_UA, "0", "0.8", "matched"),
    "sink": Group("n", 2.0, 2.0, BIAS_UA, "0", "vdd-0.9", "matched"),
    "tail": Group("n", 2.0, 2.0, TAIL_UA, "0", "0.7", "matched"),
    "fold": Group("p", 1.0, 1.0, FOLD_UA, "vdd", "vdd-0.4", "matched"),
    "input": Group("n", 0.5, 0.2, TAIL_UA, "agnd-0.75", "agnd-0.15"),
    "input_cascode": Group("n", 0.45, 0.9, TAIL_UA, "vdd-1.55", "vdd-0.35"),
    "pcas": Group("p", 0.45, 0.5, CASCODE_UA, "vdd-0.4", "vdd-0.95"),
    "ncas": Group("n", 0.6, 1.0, CASCODE_UA, "0.33", "0.78"),
    "mirror": Group("n", 3.0, 2.0, CASCODE_UA, "0", "0.33"),
    "fsn": Group("n", 0.45, 8.0, CASCODE_UA / 2, "0.75", "1.85"),
    "fsp": Group("p", 0.45, 4.0, CASCODE_UA / 2, "vdd-0.9", "vdd-2.0"),
    "outn": Group("n", 0.45, 7.0, 50.0, "0", "0.35", "output"),
    "outp": Group("p", 0.4, 2.6, 50.0, "vdd", "vdd-0.35", "output"),
    "outn_cascode": Group("n", 0.45, 2.0, 50.0, "0.33", "agnd"),
    "outp_cascode": Group("p", 0.45, 1.0, 50.0, "vdd-0.35", "agnd"),
    "icas_diode": Group("p", 1.0, 0.25, BIAS_UA, "vdd", "vdd-0.75"),
}
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cjs", "cgs")


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float
    fingers: int

    def spice(self):
        return f"w={self.w_um:g}u l={self.l_um:g}u ng={self.fingers}"


@dataclasses.dataclass(frozen=True)
class Point:
    """Small-signal data of one group at one corner, per A of drain current and per um of W."""

    gm_per_a: float
    gds_per_a: float
    gate_f_per_um: float
    drain_f_per_um: float
    source_f_per_um: float
    overlap_f_per_um: float
    vgs: float
    vds: float
    ratio: float


def model(kind):
    if kind not in ("n", "p"):
        raise ConveyorError(f"unknown device kind {kind!r}")
    return NMOS if kind == "n" else PMOS


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def fingers_for(w_um, finger="default"):
    """The fewest fingers with at most the group's finger width each."""
    most = FINGER_UM[finger]
    count = 1
    while w_um / count > most + 1e-9:
        count += 1
    return count


def sized(group, current_ua):
    """The device of a group that carries current_ua at the group's density."""
    if not (math.isfinite(current_ua) and current_ua > 0):
        raise ConveyorError(f"a device cannot carry {current_ua} uA")
    w_um = snap(current_ua / group.density_ua * group.l_um)
    if w_um < MIN_W_UM:
        raise ConveyorError(f"{current_ua:g} uA at {group.density_ua:g} uA per square gives W = {w_um} um, "
                            f"below {MIN_W_UM} um")
    return Device(model(group.kind), w_um, group.l_um, fingers_for(w_um, group.finger))


def triode(diode, ratio, kind):
    """A device in triode below a cascode bias diode, with W/L a share of the diode's and a fixed W."""
    w_um = TRIODE_W_UM[kind]
    l_um = snap(w_um / (ratio * diode.w_um / diode.l_um))
    return Device(model(kind), w_um, l_um, 1)


def _name(index, group, quantity):
    return f"@n.xm{index}.n{model(group.kind)}[{quantity}]"


def probe_deck(corner, groups=GROUPS):
    """One .op deck with a measured device per group, on the gate of a diode twin that carries its current."""
    lines = [f"* conveyor device groups at {corner.name}", corner.header().rstrip(), "",
             "vdd vdd 0 {vdd}", "vagnd agnd 0 {agnd}"]
    for index, (name, group) in enumerate(groups.items(), start=1):
        part = sized(group, group.probe_ua)
        if group.kind == "n":
            bulk, feed = "0", f"i{index} vdd g{index} {group.probe_ua:g}u"
        else:
            bulk, feed = "vdd", f"i{index} g{index} 0 {group.probe_ua:g}u"
        lines += [
            "",
            f"* {name}",
            f"vs{index} s{index} 0 {{{group.source}}}",
            f"vd{index} d{index} 0 {{{group.drain}}}",
            feed,
            f"xr{index} g{index} g{index} s{index} {bulk} {part.model} {part.spice()}",
            f"xm{index} d{index} g{index} s{index} {bulk} {part.model} {part.spice()}",
        ]
    lines += ["", ".control", "op"]
    for index, group in enumerate(groups.values(), start=1):
        lines.append("print " + " ".join(_name(index, group, quantity) for quantity in QUANTITIES)
                     + f" v(g{index}) v(s{index}) v(d{index})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_probe(text, groups=GROUPS):
    """Points by group name from the probe deck's output."""
    found = spice.values(text)
    points = {}
    for index, (name, group) in enumerate(groups.items(), start=1):
        try:
            value = {quantity: found[_name(index, group, quantity).lower()] for quantity in QUANTITIES}
            vgs = abs(found[f"v(g{index})"] - found[f"v(s{index})"])
            vds = abs(found[f"v(d{index})"] - found[f"v(s{index})"])
        except KeyError as missing:
            raise ConveyorError(f"ngspice printed no {missing.args[0]} for the group {name}") from None
        current = abs(value["ids"])
        w_um = sized(group, group.probe_ua).w_um
        if not (current > 0 and value["gm"] > 0 and value["gds"] > 0):
            raise ConveyorError(f"the group {name} does not conduct in its probe")
        points[name] = Point(
            gm_per_a=value["gm"] / current,
            gds_per_a=value["gds"] / current,
            gate_f_per_um=(value["cgg"] + value["cgsol"] + value["cgdol"]) / w_um,
            drain_f_per_um=(abs(value["cjd"]) + value["cgdol"]) / w_um,
            source_f_per_um=(abs(value["cjs"]) + value["cgsol"] + abs(value["cgs"])) / w_um,
            overlap_f_per_um=value["cgdol"] / w_um,
            vgs=vgs,
            vds=vds,
            ratio=current / (group.probe_ua * 1e-6),
        )
    return points


def probe(corner):
    device.say(f"sizing: conveyor device groups at {corner.name}")
    return parse_probe(spice.run(probe_deck(corner), f"conveyor-probe-{corner.name}"))


def rppd_deck(corner, lengths_um):
    lines = [f"* rppd resistance at {corner.name}", corner.header().rstrip(), ""]
    for index, length in enumerate(lengths_um, start=1):
        lines += [f"v{index} a{index} 0 1", f"x{index} a{index} 0 0 rppd w={RPPD_W_UM:g}u l={length:g}u"]
    lines += ["", ".control", "op"]
    lines += [f"let r{index} = -1 / i(v{index})" for index in range(1, len(lengths_um) + 1)]
    lines += ["print " + " ".join(f"r{index}" for index in range(1, len(lengths_um) + 1)), ".endc", ".end", ""]
    return "\n".join(lines)


def rppd_line(first, second):
    """End and sheet terms of R = end + slope x l from two (length, ohm) points."""
    (l1, r1), (l2, r2) = first, second
    if l1 == l2:
        raise ConveyorError("two rppd points of the same length give no slope")
    slope = (r2 - r1) / (l2 - l1)
    if not slope > 0:
        raise ConveyorError(f"rppd does not grow with its length: {r1} ohm at {l1} um, {r2} ohm at {l2} um")
    return r1 - slope * l1, slope


def rppd_length(ohms, line):
    end, slope = line
    length = snap((ohms - end) / slope)
    if not length >= 0.5:
        raise ConveyorError(f"{ohms:g} ohm needs an rppd of {length:.3f} um at W = {RPPD_W_UM:g} um")
    return length


def measure_rppd(corner, lengths_um=(4.0, 10.0)):
    device.say(f"sizing: rppd at {corner.name}")
    found = spice.values(spice.run(rppd_deck(corner, lengths_um), "conveyor-rppd"), ("r1", "r2"))
    return rppd_line((lengths_um[0], found["r1"]), (lengths_um[1], found["r2"]))


@dataclasses.dataclass(frozen=True)
class Stage:
    """The hand model of one X loop at one corner."""

    gm_input: float
    gm1: float
    gate_p_f: float
    gate_n_f: float
    follow: float
    gm_p: float
    gm_n: float
    r_gate: float
    x_f: float

    @property
    def gate_f(self):
        """The gate capacitance seen from GP, with GN moving by gm_fp/gm_fn of GP."""
        return self.gate_p_f + self.follow * self.gate_n_f

    @property
    def gm_out(self):
        return self.gm_p + self.follow * self.gm_n

    def r_x(self, hz):
        """R_x = 2 pi f C_G / (Gm1 gm_out), the output gm divided by the first stage's gain."""
        return 2 * math.pi * hz * self.gate_f / (self.gm1 * self.gm_out)

    @property
    def r_x_dc(self):
        return 1 / (self.gm1 * self.r_gate * self.gm_out)

    def gain_error(self, load_ohm):
        """1 - V(X)/V(Y) at DC, R_x at DC against the load."""
        return self.r_x_dc / (load_ohm + self.r_x_dc)

    def unity_hz(self, load_ohm, cc_f):
        """Crossover with the load: the gates' C plus Cc multiplied by the output stage's gain."""
        stage_gain = self.gm_out * load_ohm
        return self.gm1 * stage_gain / (2 * math.pi * (self.gate_f + cc_f * stage_gain))

    def lag_deg(self, hz, load_ohm, cc_f):
        return math.degrees(math.atan(hz / self.unity_hz(load_ohm, cc_f)))

    def cc_max_f(self, hz, load_ohm, lag_deg):
        """The largest Cc whose crossover with the load keeps the lag at hz within lag_deg."""
        stage_gain = self.gm_out * load_ohm
        unity = hz / math.tan(math.radians(lag_deg))
        return (self.gm1 * stage_gain / (2 * math.pi * unity) - self.gate_f) / stage_gain

    def alpha_error(self, hz, load_ohm, cc_f):
        """|I(Z)/I(X) - 1|: the copies also carry the current into Cc and the other capacitance at X."""
        return 2 * math.pi * hz * load_ohm * (cc_f + self.x_f)

    def cc_alpha_max_f(self, hz, load_ohm, error):
        return error / (2 * math.pi * hz * load_ohm) - self.x_f

    def cc_min_f(self, pole_hz, margin_deg):
        """The smallest Cc that puts the crossover at a large load, Gm1/(2 pi Cc), where a pole at pole_hz
        leaves margin_deg of phase margin."""
        return self.gm1 / (2 * math.pi * pole_hz * math.tan(math.radians(90 - margin_deg)))


def input_gm1(points, r_deg):
    """gm of one input device and Gm1 = 1/(1/gm + R/2) of a pair with R between its two sources."""
    gm = points["input"].gm_per_a * TAIL_UA * 1e-6
    return gm, 1 / (1 / gm + r_deg / 2)


def gate_capacitances(points, devices):
    """C at GP and at GN: each output device and its copy with their overlap multiplied by the gain into
    the cascode source, the first stage's cascode drain and half of the floating source."""
    found = []
    for side, cascode, drain in (("outp", "outp_cascode", "pcas"), ("outn", "outn_cascode", "ncas")):
        miller = points[side].gm_per_a / points[cascode].gm_per_a
        total = 2 * devices[side].w_um * (points[side].gate_f_per_um + points[side].overlap_f_per_um * miller)
        total += devices[drain].w_um * points[drain].drain_f_per_um
        for name in ("fsn", "fsp"):
            total += devices[name].w_um * (points[name].drain_f_per_um + points[name].source_f_per_um) / 2
        found.append(total)
    return tuple(found)


def x_capacitance(points, devices):
    """C at X other than Cc: the drains of both output cascodes and the gate of a pair-3 input device."""
    return (devices["outp_cascode"].w_um * points["outp_cascode"].drain_f_per_um
            + devices["outn_cascode"].w_um * points["outn_cascode"].drain_f_per_um
            + devices["input"].w_um * points["input"].gate_f_per_um)


def gate_resistance(points):
    """R at the gates: the PMOS cascode over the fold, parallel to the NMOS cascode over the mirror."""
    up = points["pcas"].gm_per_a / points["pcas"].gds_per_a / (points["fold"].gds_per_a * FOLD_UA * 1e-6)
    down = points["ncas"].gm_per_a / points["ncas"].gds_per_a / (points["mirror"].gds_per_a * CASCODE_UA * 1e-6)
    return up * down / (up + down)


def fold_pole_hz(points, devices):
    """gm of the PMOS cascode over C at its source: the fold's drain, three input cascode drains and
    the cascode's own source."""
    cap = (devices["fold"].w_um * points["fold"].drain_f_per_um
           + 3 * devices["input_cascode"].w_um * points["input_cascode"].drain_f_per_um
           + devices["pcas"].w_um * points["pcas"].source_f_per_um)
    return points["pcas"].gm_per_a * CASCODE_UA * 1e-6 / (2 * math.pi * cap)


def current_factor(point):
    """Drain current of a device at its probe's drain voltage against its diode twin at Vgs."""
    return point.ratio


def output_factor(points):
    """The output current against its design value: the mean of the NMOS and PMOS translinear loops, each
    with the output device at a lower drain voltage than its diode replica."""
    return (current_factor(points["outn"]) + current_factor(points["outp"])) / 2


def supply_ua(points, out_design_ua):
    """VDD current and the current of one loop: IBIAS, the bias branches at the sinks' drain voltage and,
    per loop, the two folds, the output device and its copy."""
    sink = current_factor(points["sink"])
    fold = FOLD_UA * sink * current_factor(points["fold"])
    out = out_design_ua * output_factor(points)
    loop = 2 * fold + 2 * out
    bias = (BIAS_BRANCHES * BIAS_UA + REPLICA_BRANCHES * REPLICA_UA) * sink
    return REFERENCE_UA + bias + 2 * loop, loop


def stage(points, devices, r_deg, out_ua):
    """The hand model with the given devices and the output pair running at out_ua."""
    gm, gm1 = input_gm1(points, r_deg)
    gate_p, gate_n = gate_capacitances(points, devices)
    follow = points["fsp"].gm_per_a / points["fsn"].gm_per_a
    out_a = out_ua * 1e-6
    return Stage(gm, gm1, gate_p, gate_n, follow, points["outp"].gm_per_a * out_a, points["outn"].gm_per_a * out_a,
                 gate_resistance(points), x_capacitance(points, devices))


def first_stage_devices():
    """Every device whose size does not depend on the output current."""
    found = {
        "reference": sized(GROUPS["reference"], REFERENCE_UA),
        "sink": sized(GROUPS["sink"], BIAS_UA),
        "tail": sized(GROUPS["tail"], TAIL_UA),
        "source": sized(GROUPS["fold"], BIAS_UA),
        "fold": sized(GROUPS["fold"], FOLD_UA),
        "input": sized(GROUPS["input"], TAIL_UA),
        "input_cascode": sized(GROUPS["input_cascode"], TAIL_UA),
        "pcas": sized(GROUPS["pcas"], CASCODE_UA),
        "ncas": sized(GROUPS["ncas"], CASCODE_UA),
        "mirror": sized(GROUPS["mirror"], CASCODE_UA),
        "fsn": sized(GROUPS["fsn"], CASCODE_UA / 2),
        "fsp": sized(GROUPS["fsp"], CASCODE_UA / 2),
        "pcas_diode": sized(GROUPS["pcas"], BIAS_UA),
        "ncas_diode": sized(GROUPS["ncas"], BIAS_UA),
        "icas_diode": sized(GROUPS["icas_diode"], BIAS_UA),
        "replica_source": sized(GROUPS["fold"], REPLICA_UA),
        "replica_sink": sized(GROUPS["sink"], REPLICA_UA),
        "fsn_replica": sized(GROUPS["fsn"], REPLICA_UA),
        "fsp_replica": sized(GROUPS["fsp"], REPLICA_UA),
    }
    found["pcas_triode"] = triode(found["pcas_diode"], PCAS_TRIODE_RATIO, "p")
    found["ncas_triode"] = triode(found["ncas_diode"], NCAS_TRIODE_RATIO, "n")
    return found


def with_output(devices, out_design_ua):
    """The devices with the output pair, its copies, cascodes and replicas sized for out_design_ua."""
    found = dict(devices)
    for name in ("outn", "outp", "outn_cascode", "outp_cascode"):
        found[name] = sized(GROUPS[name], out_design_ua)
    found["outn_replica"] = sized(GROUPS["outn"], REPLICA_UA)
    found["outp_replica"] = sized(GROUPS["outp"], REPLICA_UA)
    return found


def output_design_current(points_by_corner):
    """The largest output design current, on a 0.5 uA step, that keeps the VDD current at every corner within
    its limit less the margin. R_x, the DC gain and the lag all improve with it."""
    budget = CURRENT_MAX_UA / (1 + MARGIN)
    fixed = {name: supply_ua(points, 0.0)[0] for name, points in points_by_corner.items()}
    per_ua = {name: supply_ua(points, 1.0)[0] - fixed[name] for name, points in points_by_corner.items()}
    largest = min((budget - fixed[name]) / per_ua[name] for name in points_by_corner)
    current = math.floor(largest / OUTPUT_STEP_UA + 1e-9) * OUTPUT_STEP_UA
    if current <= 0:
        raise ConveyorError(f"the bias and the folds alone exceed {budget:.1f} uA")
    return current


@dataclasses.dataclass(frozen=True)
class Figures:
    """The hand model's figures at one corner."""

    corner: str
    out_ua: float
    loop_ua: float
    supply_ua: float
    gm1_us: float
    gm_out_us: float
    gate_ff: float
    r_gate_mohm: float
    r_x_6mhz_ohm: float
    r_x_18mhz_ohm: float
    gain_error_pct: float
    lag_18mhz_deg: float
    alpha_error_pct: float
    fold_pole_mhz: float
    cc_min_pf: float
    cc_max_pf: float


@dataclasses.dataclass(frozen=True)
class Conveyor:
    devices: dict
    r_deg_ohm: float
    rppd_l_um: float
    cc_pf: float
    out_design_ua: float
    figures: dict
    r_x_target_ohm: float

    def worst(self, attribute, largest=True):
        """The corner and value of the worst figure."""
        pick = max if largest else min
        name = pick(self.figures, key=lambda corner: getattr(self.figures[corner], attribute))
        return name, getattr(self.figures[name], attribute)


def figures_at(name, points, devices, r_deg, out_design_ua):
    out_ua = out_design_ua * output_factor(points)
    found = stage(points, devices, r_deg, out_ua)
    supply, loop = supply_ua(points, out_design_ua)
    pole = fold_pole_hz(points, devices)
    return Figures(
        corner=name, out_ua=out_ua, loop_ua=loop, supply_ua=supply, gm1_us=found.gm1 * 1e6,
        gm_out_us=found.gm_out * 1e6, gate_ff=found.gate_f * 1e15, r_gate_mohm=found.r_gate / 1e6,
        r_x_6mhz_ohm=found.r_x(RX_HZ), r_x_18mhz_ohm=found.r_x(RX_HIGH_HZ),
        gain_error_pct=100 * found.gain_error(GAIN_LOAD_OHM),
        lag_18mhz_deg=found.lag_deg(RX_HIGH_HZ, LAG_LOAD_OHM, CC_PF * 1e-12),
        alpha_error_pct=100 * found.alpha_error(ALPHA_HZ, ALPHA_LOAD_OHM, CC_PF * 1e-12),
        fold_pole_mhz=pole / 1e6,
        cc_min_pf=found.cc_min_f(pole, PHASE_MARGIN_DEG * (1 + MARGIN)) * 1e12,
        cc_max_pf=1e12 * min(found.cc_max_f(RX_HIGH_HZ, LAG_LOAD_OHM, LAG_MAX_DEG / (1 + MARGIN)),
                             found.cc_alpha_max_f(ALPHA_HZ, ALPHA_LOAD_OHM, ALPHA_ERROR_PCT / 100 / (1 + MARGIN))),
    )


LIMITS = (
    ("r_x_6mhz_ohm", None, "ohm", "R_x at 6 MHz"),
    ("gain_error_pct", GAIN_ERROR_PCT, "%", "the DC gain error at 270 ohm"),
    ("lag_18mhz_deg", LAG_MAX_DEG, "degrees", "the lag at 18 MHz with 1 kohm"),
    ("alpha_error_pct", ALPHA_ERROR_PCT, "%", "the alpha error at 5 MHz with 3 kohm"),
    ("supply_ua", CURRENT_MAX_UA, "uA", "the VDD current"),
)


def findings(conveyor):
    """(met, text) for each figure of the hand model at its worst corner, and for Cc against its window."""
    found = []
    for attribute, limit, unit, text in LIMITS:
        limit = conveyor.r_x_target_ohm if limit is None else limit
        name, value = conveyor.worst(attribute)
        met = value <= limit / (1 + MARGIN)
        found.append((met, f"{text} is {value:.4g} {unit} at {name}, against {limit:g} {unit} less {100 * MARGIN:g} %"))
    low_name, low = conveyor.worst("cc_min_pf")
    high_name, high = conveyor.worst("cc_max_pf", largest=False)
    found.append((low <= conveyor.cc_pf <= high, f"Cc = {conveyor.cc_pf:g} pF against the window {low:.3f} pF "
                                                 f"({low_name}) to {high:.3f} pF ({high_name})"))
    return found


def check(conveyor):
    """Fail when the hand model misses a row with its margin at any corner, or Cc leaves its window."""
    problems = [text for met, text in findings(conveyor) if not met]
    if problems:
        raise ConveyorError("the conveyor's hand model fails: " + "; ".join(problems))
    return conveyor


def assemble(points_by_corner, rppd, r_x_target_ohm):
    """The conveyor from device data by corner name and the rppd line, without ngspice."""
    if not r_x_target_ohm > 0:
        raise ConveyorError(f"an R_x target of {r_x_target_ohm} ohm is not positive")
    missing = [name for name in GROUPS if any(name not in points for points in points_by_corner.values())]
    if missing:
        raise ConveyorError(f"device data lacks the groups {', '.join(sorted(set(missing)))}")
    r_deg = DEGENERATION_V / (TAIL_UA * 1e-6)
    out_design = output_design_current(points_by_corner)
    devices = with_output(first_stage_devices(), out_design)
    figures = {name: figures_at(name, points, devices, r_deg, out_design)
               for name, points in points_by_corner.items()}
    return check(Conveyor(devices, r_deg, rppd_length(r_deg, rppd), CC_PF, out_design, figures, r_x_target_ohm))


def build(r_x_target_ohm, corners=None, workers=2):
    """Size the conveyor from ngspice .op data at every corner of the specification."""
    corners = corners or corner_data.read()
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise ConveyorError("the specification names no tt corner for the rppd")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(probe, corner) for corner in corners}
        points = {name: job.result() for name, job in jobs.items()}
    return assemble(points, measure_rppd(typical), r_x_target_ohm)


def capacitor(c_pf):
    """One square cap_cmim unit of c_pf."""
    unit = network.capacitor(c_pf)
    if unit.count != 1:
        raise ConveyorError(f"{c_pf:g} pF needs {unit.count} cap_cmim units")
    return unit


def fields(conveyor):
    """Template fields by name."""
    devices = conveyor.devices
    names = {
        "ref": "reference", "sink": "sink", "pref": "source", "source": "source", "tail": "tail", "fold": "fold",
        "input": "input", "icas": "input_cascode", "pcas": "pcas", "ncas": "ncas", "mirror": "mirror",
        "fsn": "fsn", "fsp": "fsp", "outn": "outn", "outp": "outp", "outn_cascode": "outn_cascode",
        "outp_cascode": "outp_cascode", "pcas_diode": "pcas_diode", "pcas_triode": "pcas_triode",
        "ncas_diode": "ncas_diode", "ncas_triode": "ncas_triode", "icas_diode": "icas_diode",
        "fsn_replica": "fsn_replica", "fsp_replica": "fsp_replica", "outn_replica": "outn_replica",
        "outp_replica": "outp_replica", "replica_source": "replica_source", "replica_sink": "replica_sink",
    }
    found = {field: devices[name].spice() for field, name in names.items()}
    found["degeneration"] = f"w={RPPD_W_UM:g}u l={conveyor.rppd_l_um:g}u"
    for field, c_pf in (("cc", conveyor.cc_pf), ("bridge", BRIDGE_PF), ("bypass", BYPASS_PF)):
        side = capacitor(c_pf).side_um
        found[field] = f"w={side:.3f}u l={side:.3f}u"
    return found
