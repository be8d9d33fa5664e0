"""Sizing of the W buffer"""

import cmath
import concurrent.futures
import dataclasses
import math

import numpy as np
from scipy import signal

from . import corners as corner_data
from . import device, network, spice

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# currents in uA
REFERENCE_UA = 10.0
BIAS_UA = 5.0
BIAS_BRANCHES = 2
STACK_UA = 7.5
TAIL_STEP_UA = 1.0

# the tail, chosen by simulation, which must be at least what the hand model's gamma needs
TAIL_UA = 67.0

# rows of the block, and the margin that the current budget and |Zout| keep
GAMMA_MIN = 0.95
LAG_MAX_DEG = 3.0
ZOUT_MAX_OHM = 80.0
IQ_MAX_UA = 540.0
OVERSHOOT_MAX_PCT = 10.0
PHASE_MARGIN_DEG = 60.0
MARGIN = 0.10
LOAD_F = 5e-12
GAMMA_HZ = 18e6
GAMMA_MAX_HZ = 100e6
LAG_HZ = 5e6
ZOUT_HZ = 10e6

# The feedforward capacitor and the gate bridge were chosen by simulation. The feedforward capacitor must also
# lie inside the window that the hand model gives for the sized tail.
FEEDFORWARD_PF = 1.40
BRIDGE_PF = 0.2

GRID_UM = 0.005
MIN_W_UM = 0.30
FINGER_UM = 10.0


class BufferError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Group:
    """A device class: kind, L, current density I/(W/L) in uA, probe current in uA, and the probe's source,
    drain and bulk as expressions of vdd and agnd. A drain of None probes the device as a diode, and a bulk
    of None puts the bulk on the source."""

    kind: str
    l_um: float
    density_ua: float
    probe_ua: float
    source: str
    drain: str | None
    bulk: str | None = "0"


# each probe potential lies near the buffer's operating point with ZN at AGND
GROUPS = {
    "reference": Group("n", 2.0, 2.0, REFERENCE_UA, "0", None),
    "tail": Group("n", 2.0, 2.0, 60.0, "0", "agnd-0.9"),
    "sink": Group("n", 2.0, 2.0, STACK_UA, "0", "agnd-0.8"),
    "bias_sink": Group("n", 2.0, 2.0, BIAS_UA, "0", "vdd-1.0"),
    "input": Group("n", 0.65, 0.4, 30.0, "agnd-0.9", "agnd-0.3"),
    "cascode": Group("n", 0.45, 1.4, 30.0, "agnd-0.3", "vdd-0.9"),
    "mirror": Group("p", 0.7, 0.5, 30.0, "vdd", None, "vdd"),
    "mirror_out": Group("p", 0.7, 0.5, 30.0, "vdd", "vdd-0.5", "vdd"),
    "feed": Group("p", 2.0, 1.0, STACK_UA, "vdd", "vdd-0.5", "vdd"),
    "bias_diode": Group("p", 2.0, 1.0, BIAS_UA, "vdd", None, "vdd"),
    "cascode_diode": Group("p", 1.0, 0.25, BIAS_UA, "vdd", None, "vdd"),
    "stack_n": Group("n", 0.45, 0.95, STACK_UA, "agnd", None),
    "stack_p": Group("p", 0.45, 0.43, STACK_UA, "agnd", None, None),
    "out_n": Group("n", 0.45, 0.95, STACK_UA, "agnd", "vdd"),
    "out_p": Group("p", 0.45, 0.43, STACK_UA, "agnd", "0", None),
}
QUANTITIES = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd")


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
    gmb_per_a: float
    gds_per_a: float
    source_f_per_um: float
    drain_f_per_um: float
    bulk_f_per_um: float
    junction_s_f_per_um: float
    junction_d_f_per_um: float
    vgs: float
    ratio: float


def model(kind):
    if kind not in ("n", "p"):
        raise BufferError(f"unknown device kind {kind!r}")
    return NMOS if kind == "n" else PMOS


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def fingers_for(w_um):
    """The fewest fingers with at most 10 um each."""
    count = 1
    while w_um / count > FINGER_UM + 1e-9:
        count += 1
    return count


def sized(group, current_ua):
    """The device of a group that carries current_ua at the group's density."""
    if not (math.isfinite(current_ua) and current_ua > 0):
        raise BufferError(f"a device cannot carry {current_ua} uA")
    w_um = snap(current_ua / group.density_ua * group.l_um)
    if w_um < MIN_W_UM:
        raise BufferError(f"{current_ua:g} uA at {group.density_ua:g} uA per square gives W = {w_um} um, "
                          f"below {MIN_W_UM} um")
    return Device(model(group.kind), w_um, group.l_um, fingers_for(w_um))


def _name(index, group, quantity):
    return f"@n.xm{index}.n{model(group.kind)}[{quantity}]"


def probe_deck(corner, groups=GROUPS):
    """One .op deck with a measured device per group, on the gate of a diode twin that carries its current."""
    lines = [f"* W buffer device groups at {corner.name}", corner.header().rstrip(), "",
             "vdd vdd 0 {vdd}", "vagnd agnd 0 {agnd}"]
    for index, (name, group) in enumerate(groups.items(), start=1):
        part = sized(group, group.probe_ua)
        bulk = f"s{index}" if group.bulk is None else group.bulk
        feed = (f"i{index} vdd g{index} {group.probe_ua:g}u" if group.kind == "n"
                else f"i{index} g{index} 0 {group.probe_ua:g}u")
        drain = f"g{index}" if group.drain is None else f"d{index}"
        lines += ["", f"* {name}", f"vs{index} s{index} 0 {{{group.source}}}"]
        if group.drain is not None:
            lines.append(f"vd{index} d{index} 0 {{{group.drain}}}")
            lines.append(f"xr{index} g{index} g{index} s{index} {bulk} {part.model} {part.spice()}")
        lines += [feed, f"xm{index} {drain} g{index} s{index} {bulk} {part.model} {part.spice()}"]
    lines += ["", ".control", "op"]
    for index, group in enumerate(groups.values(), start=1):
        drain = f"g{index}" if group.drain is None else f"d{index}"
        lines.append("print " + " ".join(_name(index, group, quantity) for quantity in QUANTITIES)
                     + f" v(g{index}) v(s{index}) v({drain})")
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
        except KeyError as missing:
            raise BufferError(f"ngspice printed no {missing.args[0]} for the group {name}") from None
        current = abs(value["ids"])
        w_um = sized(group, group.probe_ua).w_um
        if not (current > 0 and value["gm"] > 0 and value["gds"] > 0):
            raise BufferError(f"the group {name} does not conduct in its probe")
        points[name] = Point(
            gm_per_a=value["gm"] / current,
            gmb_per_a=abs(value["gmb"]) / current,
            gds_per_a=value["gds"] / current,
            source_f_per_um=(abs(value["cgs"]) + value["cgsol"]) / w_um,
            drain_f_per_um=(max(value["cgd"], 0.0) + value["cgdol"]) / w_um,
            bulk_f_per_um=abs(value["cgb"]) / w_um,
            junction_s_f_per_um=abs(value["cjs"]) / w_um,
            junction_d_f_per_um=abs(value["cjd"]) / w_um,
            vgs=vgs,
            ratio=current / (group.probe_ua * 1e-6),
        )
    return points


def probe(corner):
    device.say(f"sizing: W buffer device groups at {corner.name}")
    return parse_probe(spice.run(probe_deck(corner), f"wbuffer-probe-{corner.name}"))


@dataclasses.dataclass(frozen=True)
class Stage:
    """The buffer's small-signal hand model at one corner.

    gm_ota is the pair's transconductance into GN and r_gn the resistance at GN. gm_n and gm_p are the
    followers' gm and g_out the conductance that the pair shows at OUT with its gates held. c_gn is the
    capacitance at GN with ZN held, the feedforward capacitor c_f included, and c_gp the capacitance at GP.
    c_gs is the followers' gate to source capacitance and c_out the cell's own capacitance at OUT. mirror is
    the mirror's pole and cascode the pole at the feedback cascode's source, both in rad/s."""

    gm_ota: float
    r_gn: float
    gm_n: float
    gm_p: float
    g_out: float
    c_gn: float
    c_gp: float
    c_gs: float
    c_f: float
    c_out: float
    mirror: float
    cascode: float

    @property
    def follow(self):
        """The follower pair's gain with no load at DC."""
        return (self.gm_n + self.gm_p) / self.g_out

    @property
    def unity(self):
        """The loop's crossover in rad/s with no load, A gm_ota over the whole gate capacitance."""
        return self.follow * self.gm_ota / (self.c_gn + self.c_gp)

    @property
    def zero(self):
        """The feedforward zero gm_ota / C_f in rad/s."""
        return self.gm_ota / self.c_f

    @property
    def loop_dc(self):
        return self.gm_ota * self.r_gn * self.follow

    @property
    def g_fast(self):
        """The follower pair's conductance where the gate capacitance holds the gates: OUT drives the gates
        through C_gs, so only C_G/(C_G + C_gs) of G is left."""
        gates = self.c_gn + self.c_gp
        return self.g_out * gates / (gates + self.c_gs)

    def output_pole(self, load_f):
        return self.g_fast / (load_f + self.c_out)

    def _parts(self, load_f):
        """Polynomials in s: the follower pair's drive gm_n + gm_p, the product of G, the pole at OUT and the
        gates' admittance, and the pair's numerator with the mirror's zero and denominator with the mirror's
        and the cascode's poles. The stack and the bridge hold GP to GN, so the gates share one admittance."""
        drive = [self.gm_n + self.gm_p]
        admittance = [self.c_gn + self.c_gp, 1 / self.r_gn]
        common = np.polymul(np.polymul([self.g_out], [1 / self.output_pole(load_f), 1]), admittance)
        pair_numerator = np.polymul([self.gm_ota], [1 / (2 * self.mirror), 1])
        pair_denominator = np.polymul([1 / self.mirror, 1], [1 / self.cascode, 1])
        return drive, common, pair_numerator, pair_denominator

    def loop_terms(self, load_f):
        """Numerator and denominator of T(s) at the feedback gate: the pair with the mirror's pole and zero
        and the cascode's pole, the gates' pole and the pole at OUT."""
        drive, common, pair_numerator, pair_denominator = self._parts(load_f)
        return np.polymul(pair_numerator, drive), np.polymul(pair_denominator, common)

    def loop(self, hz, load_f):
        numerator, denominator = self.loop_terms(load_f)
        s = 2j * math.pi * hz
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def gain_terms(self, load_f):
        """OUT/ZN = (T + F)/(1 + T), where F = s C_f A / (Y_G (1 + s/p_o)) carries ZN onto the gates through the
        capacitor, past the pair's own poles."""
        drive, common, pair_numerator, pair_denominator = self._parts(load_f)
        numerator, denominator = self.loop_terms(load_f)
        forward = np.polymul(np.polymul([self.c_f, 0], drive), pair_denominator)
        return np.polyadd(numerator, forward), np.polyadd(denominator, numerator)

    def gain(self, hz, load_f):
        numerator, denominator = self.gain_terms(load_f)
        s = 2j * math.pi * hz
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def zout(self, hz):
        """|Zout| with ZN held and no load: the follower pair's output impedance divided by 1 + T."""
        s = 2j * math.pi * hz
        corner = self.unity / self.loop_dc
        open_loop = 1 / (self.g_out + (self.g_fast - self.g_out) * s / (s + corner))
        return np.abs(open_loop / (1 + self.loop(hz, 0.0)))

    def phase_margin(self, load_f):
        """180 degrees plus the phase of T where |T| crosses 1, found on a fine grid and then by bisection."""
        numerator, denominator = self.loop_terms(load_f)

        def loop(hz):
            s = 2j * math.pi * hz
            return np.polyval(numerator, s) / np.polyval(denominator, s)

        grid = np.logspace(3, 11, 801)
        above = np.abs(loop(grid)) >= 1
        if not above[0] or above[-1]:
            return float("nan")
        index = int(np.argmin(above))
        low, high = grid[index - 1], grid[index]
        for _ in range(40):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(loop(middle)) >= 1 else (low, middle)
        return 180 + math.degrees(cmath.phase(complex(loop(low))))

    def overshoot(self, load_f):
        """Peak of the step response above its final value, in %, from the same transfer function's residues."""
        numerator, denominator = self.gain_terms(load_f)
        residues, poles, direct = signal.residue(numerator, np.polymul(denominator, [1, 0]))
        time = np.linspace(0, 40 / self.unity, 4000)
        response = np.real((np.exp(np.outer(time, poles)) * residues).sum(axis=1))
        final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
        return 100 * max(float(response.max()) / final - 1, 0.0)


def gains(stage, load_f):
    """|OUT/ZN| from 1 kHz to 100 MHz."""
    frequencies = np.logspace(3, math.log10(GAMMA_MAX_HZ), 400)
    return frequencies, np.abs(stage.gain(frequencies, load_f))


@dataclasses.dataclass(frozen=True)
class Figures:
    """The hand model's figures at one corner."""

    corner: str
    out_ua: float
    tail_ua: float
    iq_ua: float
    gm_ota_us: float
    g_out_ms: float
    follow: float
    c_gn_ff: float
    c_gp_ff: float
    c_out_ff: float
    loop_dc: float
    unity_mhz: float
    zero_mhz: float
    pole_5pf_mhz: float
    gamma_min: float
    gamma_max: float
    lag_5mhz_deg: float
    zout_10mhz_ohm: float
    zout_ohm: float
    phase_margin_deg: float
    overshoot_pct: float


def figures_at(name, stage, out_ua, tail_ua, iq_ua):
    rows = []
    for load in (0.0, LOAD_F):
        frequencies, magnitude = gains(stage, load)
        rows.append((float(magnitude[frequencies <= GAMMA_HZ * 1.0001].min()), float(magnitude.max()),
                     -math.degrees(cmath.phase(complex(stage.gain(LAG_HZ, load))))))
    sweep = np.logspace(3, math.log10(ZOUT_HZ), 200)
    return Figures(
        corner=name, out_ua=out_ua, tail_ua=tail_ua, iq_ua=iq_ua, gm_ota_us=stage.gm_ota * 1e6,
        g_out_ms=stage.g_out * 1e3, follow=stage.follow, c_gn_ff=stage.c_gn * 1e15, c_gp_ff=stage.c_gp * 1e15,
        c_out_ff=stage.c_out * 1e15,
        loop_dc=stage.loop_dc, unity_mhz=stage.unity / (2 * math.pi * 1e6), zero_mhz=stage.zero / (2 * math.pi * 1e6),
        pole_5pf_mhz=stage.output_pole(LOAD_F) / (2 * math.pi * 1e6),
        gamma_min=min(row[0] for row in rows), gamma_max=max(row[1] for row in rows),
        lag_5mhz_deg=max(row[2] for row in rows), zout_10mhz_ohm=float(stage.zout(ZOUT_HZ)),
        zout_ohm=float(np.max(stage.zout(sweep))),
        phase_margin_deg=min(stage.phase_margin(load) for load in (0.0, LOAD_F)),
        overshoot_pct=stage.overshoot(LOAD_F),
    )


def current_factor(point):
    """Drain current of a device at its probe's drain voltage against its diode twin at Vgs."""
    return point.ratio


def output_factor(points):
    """The output current against its design value. Each follower carries f times its stack diode's current
    density at the same Vgs, because its drain voltage is higher, which is a Vgs shift of ln(f)/(gm/Id). The
    translinear loop shares the sum of the two shifts in proportion to 1/(gm/Id), so
    ln(factor) = (ln f_n/g_n + ln f_p/g_p)/(1/g_n + 1/g_p) with g the gm/Id of each follower."""
    n, p = points["out_n"], points["out_p"]
    shift = math.log(current_factor(n)) / n.gm_per_a + math.log(current_factor(p)) / p.gm_per_a
    return math.exp(shift / (1 / n.gm_per_a + 1 / p.gm_per_a))


def supply_ua(points, tail_ua, out_design_ua):
    """VDD current: IBIAS, the two bias branches, the tail through the mirror, the stack and the follower pair."""
    bias = BIAS_BRANCHES * BIAS_UA * current_factor(points["bias_sink"])
    tail = tail_ua * current_factor(points["tail"])
    stack = STACK_UA * current_factor(points["sink"])
    return REFERENCE_UA + bias + tail + stack + out_design_ua * output_factor(points)


def repeated(part, count):
    """count fingers of the part's own finger width, so that a translinear ratio is a finger count."""
    return Device(part.model, snap(part.w_um * count), part.l_um, part.fingers * count)


def devices_for(tail_ua, ratio):
    """Every device of the cell for a tail and the follower pair at ratio times the stack."""
    if not (isinstance(ratio, int) and ratio > 1):
        raise BufferError(f"a stack ratio of {ratio!r} is not a whole number above 1")
    half = tail_ua / 2
    found = {
        "reference": sized(GROUPS["reference"], REFERENCE_UA),
        "bias_sink": sized(GROUPS["bias_sink"], BIAS_UA),
        "bias_diode": sized(GROUPS["bias_diode"], BIAS_UA),
        "cascode_diode": sized(GROUPS["cascode_diode"], BIAS_UA),
        "tail": sized(GROUPS["tail"], tail_ua),
        "input": sized(GROUPS["input"], half),
        "cascode": sized(GROUPS["cascode"], half),
        "mirror": sized(GROUPS["mirror"], half),
        "feed": sized(GROUPS["feed"], STACK_UA),
        "sink": sized(GROUPS["sink"], STACK_UA),
        "stack_n": sized(GROUPS["stack_n"], STACK_UA),
        "stack_p": sized(GROUPS["stack_p"], STACK_UA),
    }
    found["out_n"] = repeated(found["stack_n"], ratio)
    found["out_p"] = repeated(found["stack_p"], ratio)
    return found


def gate_capacitances(points, devices, follow):
    """C at GN with ZN held, the feedforward capacitor left out, and C at GP. GN sees the NMOS follower's gate
    to drain and bulk and the part of its gate to source that OUT does not follow, and the drains of the
    mirror, the feed and the cascode. GP sees the same parts of the PMOS follower, whose bulk is OUT, and the
    sink's drain."""
    def drain(name, group=None):
        point = points[group or name]
        return devices[name].w_um * (point.drain_f_per_um + point.junction_d_f_per_um)

    n, p = points["out_n"], points["out_p"]
    gn = devices["out_n"].w_um * (n.drain_f_per_um + n.bulk_f_per_um + (1 - follow) * n.source_f_per_um)
    gn += drain("mirror", "mirror_out") + drain("feed") + drain("cascode")
    gn += devices["stack_n"].w_um * points["stack_n"].bulk_f_per_um
    gp = devices["out_p"].w_um * (p.drain_f_per_um + (1 - follow) * (p.source_f_per_um + p.bulk_f_per_um))
    gp += drain("sink") + devices["stack_p"].w_um * points["stack_p"].junction_d_f_per_um
    return gn, gp


def output_capacitance(points, devices):
    """The cell's own C at OUT: the NMOS follower's source junction, the PMOS follower's drain junction to its
    well on OUT and half the feedback gate, whose source the tail moves by half."""
    return (devices["out_n"].w_um * points["out_n"].junction_s_f_per_um
            + devices["out_p"].w_um * points["out_p"].junction_d_f_per_um
            + devices["input"].w_um * points["input"].source_f_per_um / 2)


def follower_gate_source(points, devices):
    """The followers' gate to source capacitance, with the PMOS gate to its well on OUT."""
    n, p = points["out_n"], points["out_p"]
    return devices["out_n"].w_um * n.source_f_per_um + devices["out_p"].w_um * (p.source_f_per_um + p.bulk_f_per_um)


def mirror_pole(points, devices, half_a):
    """gm of the mirror's diode over both its gates, its drain and the ZN side cascode's drain."""
    mirror, cascode = points["mirror"], points["cascode"]
    gate = mirror.source_f_per_um + mirror.bulk_f_per_um + mirror.drain_f_per_um
    cap = (devices["mirror"].w_um * (2 * gate + mirror.junction_d_f_per_um)
           + devices["cascode"].w_um * (cascode.drain_f_per_um + cascode.junction_d_f_per_um))
    return mirror.gm_per_a * half_a / cap


def cascode_pole(points, devices, half_a):
    """gm of the feedback side's cascode over its source node: its own source and the feedback device's drain."""
    cascode, pair = points["cascode"], points["input"]
    cap = (devices["cascode"].w_um * (cascode.source_f_per_um + cascode.junction_s_f_per_um + cascode.bulk_f_per_um)
           + devices["input"].w_um * (pair.drain_f_per_um + pair.junction_d_f_per_um))
    return cascode.gm_per_a * half_a / cap


def stage(points, devices, tail_ua, out_ua, c_f):
    """The hand model with the given devices, the tail and the output pair running at their currents."""
    half_a = tail_ua * current_factor(points["tail"]) / 2 * 1e-6
    gm_ota = points["input"].gm_per_a * half_a
    stack_a = STACK_UA * current_factor(points["sink"]) * 1e-6
    cascode = (points["cascode"].gds_per_a * half_a) * (points["input"].gds_per_a * half_a) / (
        points["cascode"].gm_per_a * half_a)
    conductance = (points["mirror_out"].gds_per_a * half_a + points["feed"].gds_per_a * stack_a
                   + points["sink"].gds_per_a * stack_a + cascode)
    out_a = out_ua * 1e-6
    n, p = points["out_n"], points["out_p"]
    gm_n, gm_p = out_a * n.gm_per_a, out_a * p.gm_per_a
    g_out = out_a * (n.gm_per_a + n.gmb_per_a + n.gds_per_a + p.gm_per_a + p.gds_per_a)
    gn, gp = gate_capacitances(points, devices, (gm_n + gm_p) / g_out)
    return Stage(gm_ota, 1 / conductance, gm_n, gm_p, g_out, c_f + gn, gp, follower_gate_source(points, devices), c_f, output_capacitance(points, devices),
                 mirror_pole(points, devices, half_a), cascode_pole(points, devices, half_a))


def mim_f(c_pf, corner):
    """A cap_cmim capacitor at the corner's capacitor corner."""
    factor = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
    if corner.cap not in factor:
        raise BufferError(f"unknown capacitor corner {corner.cap!r}")
    return c_pf * 1e-12 * factor[corner.cap]


def model_at(name, corner, points, tail_ua, ratio, c_pf=FEEDFORWARD_PF):
    devices = devices_for(tail_ua, ratio)
    out_design_ua = ratio * STACK_UA
    out_ua = out_design_ua * output_factor(points)
    found = stage(points, devices, tail_ua, out_ua, mim_f(c_pf, corner))
    return figures_at(name, found, out_ua, tail_ua * current_factor(points["tail"]),
                      supply_ua(points, tail_ua, out_design_ua))


def capacitor(c_pf):
    """One square cap_cmim unit of c_pf."""
    unit = network.capacitor(c_pf)
    if unit.count != 1:
        raise BufferError(f"{c_pf:g} pF needs {unit.count} cap_cmim units")
    return unit


# template fields by device name
FIELDS = {
    "ref": "reference", "bias_sink": "bias_sink", "bias_diode": "bias_diode", "cascode_diode": "cascode_diode",
    "tail": "tail", "input": "input", "input_cascode": "cascode", "mirror": "mirror", "feed": "feed",
    "stack_n": "stack_n", "stack_p": "stack_p", "stack_sink": "sink", "out_n": "out_n", "out_p": "out_p",
}


def fields(buffer):
    """Template fields by name."""
    found = {field: buffer.devices[name].spice() for field, name in FIELDS.items()}
    for field, c_pf in (("cf", buffer.feedforward_pf), ("bridge", BRIDGE_PF)):
        side = capacitor(c_pf).side_um
        found[field] = f"w={side:.3f}u l={side:.3f}u"
    return found


@dataclasses.dataclass(frozen=True)
class Buffer:
    """The sized buffer: its devices, currents and capacitors, the hand model at every corner and the
    equations' own values beside the chosen ones."""

    devices: dict
    tail_ua: float
    ratio: int
    feedforward_pf: float
    figures: dict
    gamma_target: float
    tail_equation_ua: float
    ratio_zout: int
    window_pf: tuple

    @property
    def out_design_ua(self):
        return self.ratio * STACK_UA

    def worst(self, attribute, largest=True):
        """The corner and value of the worst figure."""
        pick = max if largest else min
        name = pick(self.figures, key=lambda corner: getattr(self.figures[corner], attribute))
        return name, getattr(self.figures[name], attribute)


def ratio_for_budget(points_by_corner, tail_ua):
    """The largest stack ratio that keeps the VDD current at every corner within its limit less the margin.
    The output pole and |Zout| both improve with it."""
    budget = IQ_MAX_UA / (1 + MARGIN)
    fixed = {name: supply_ua(points, tail_ua, 0.0) for name, points in points_by_corner.items()}
    per_ratio = {name: supply_ua(points, tail_ua, STACK_UA) - fixed[name] for name, points in points_by_corner.items()}
    largest = min((budget - fixed[name]) / per_ratio[name] for name in points_by_corner)
    ratio = math.floor(largest + 1e-9)
    if ratio < 2:
        raise BufferError(f"the bias, the tail and the stack leave no current for the follower pair within "
                          f"{budget:.1f} uA")
    return ratio


def models(corners, points_by_corner, tail_ua, ratio, c_pf):
    return {corner.name: model_at(corner.name, corner, points_by_corner[corner.name], tail_ua, ratio, c_pf)
            for corner in corners}


def limits():
    """(attribute, limit, largest is worst, unit, text) of each row that the hand model is held to. The
    margins are kept where the model sizes a part, and the sign-off benches measure them. The model ties GP
    to GN at every frequency, so it reads the peaking with 5 pF 0.01 to 0.02 high, and the gamma_max row is
    left to the gain bench."""
    return (
        ("gamma_min", GAMMA_MIN, False, "", "the smallest |OUT/ZN| to 18 MHz"),
        ("lag_5mhz_deg", LAG_MAX_DEG, True, "degrees", "the lag at 5 MHz"),
        ("zout_ohm", ZOUT_MAX_OHM, True, "ohm", "the largest |Zout| to 10 MHz"),
        ("iq_ua", IQ_MAX_UA, True, "uA", "the VDD current"),
        ("overshoot_pct", OVERSHOOT_MAX_PCT, True, "%", "the overshoot with 5 pF"),
        ("phase_margin_deg", PHASE_MARGIN_DEG, False, "degrees", "the phase margin"),
    )


def meets(figures):
    """Whether the hand model meets every row at every corner."""
    for attribute, limit, largest, _, _ in limits():
        values = [getattr(row, attribute) for row in figures.values()]
        if not (max(values) <= limit if largest else min(values) >= limit):
            return False
    return True


def smallest(low, high, good):
    """The smallest whole number in low to high for which good holds, good being false below it and true
    above; None when good fails at high."""
    if not good(high):
        return None
    while low < high:
        middle = (low + high) // 2
        low, high = (low, middle) if good(middle) else (middle + 1, high)
    return low


def tail_for_gamma(corners, points_by_corner, ratio, c_pf, gamma_target):
    """The smallest tail on a 1 uA step whose hand model keeps |OUT/ZN| at or above gamma_target to 18 MHz at
    every corner, with the follower pair at ratio times the stack."""
    def good(step):
        figures = models(corners, points_by_corner, step * TAIL_STEP_UA, ratio, c_pf)
        return min(row.gamma_min for row in figures.values()) >= gamma_target

    step = smallest(10, 400, good)
    if step is None:
        raise BufferError(f"no tail up to {400 * TAIL_STEP_UA:g} uA gives gamma {gamma_target} in the hand model")
    return step * TAIL_STEP_UA


def ratio_for_zout(corners, points_by_corner, tail_ua, c_pf, most):
    """The smallest stack ratio whose hand model keeps |Zout| to 10 MHz within its row less the margin at every
    corner; the hot corners bind, where the followers' gm is lowest."""
    target = ZOUT_MAX_OHM / (1 + MARGIN)

    def good(ratio):
        figures = models(corners, points_by_corner, tail_ua, ratio, c_pf)
        return max(row.zout_ohm for row in figures.values()) <= target

    ratio = smallest(2, most, good)
    if ratio is None:
        raise BufferError(f"no stack ratio up to {most} keeps |Zout| within {target:.1f} ohm in the hand model")
    return ratio


def feedforward_window(corners, points_by_corner, tail_ua, ratio, step_pf=0.04):
    """The range of the feedforward capacitor, on a 0.04 pF grid from 0.6 pF to 2.6 pF, over which the hand
    model meets every row at every corner."""
    inside = []
    for step in range(15, 66):
        c_pf = round(step * step_pf, 6)
        if meets(models(corners, points_by_corner, tail_ua, ratio, c_pf)):
            inside.append(c_pf)
    if not inside:
        return (float("nan"), float("nan"))
    return (min(inside), max(inside))


def findings(buffer):
    """(met, text) for each figure of the hand model at its worst corner, for the chosen tail against the
    equation's, for the stack ratio against |Zout| and for the feedforward capacitor against its window."""
    found = []
    for attribute, limit, largest, unit, text in limits():
        name, value = buffer.worst(attribute, largest)
        met = value <= limit if largest else value >= limit
        unit = f" {unit}" if unit else ""
        found.append((met, f"{text} is {value:.4g}{unit} at {name}, against {limit:.4g}{unit}"))
    found.append((buffer.tail_ua >= buffer.tail_equation_ua,
                  f"the tail of {buffer.tail_ua:g} uA against {buffer.tail_equation_ua:g} uA from gamma "
                  f"{buffer.gamma_target:.4g}"))
    found.append((buffer.ratio >= buffer.ratio_zout,
                  f"the stack ratio {buffer.ratio} against {buffer.ratio_zout} for |Zout|"))
    low, high = buffer.window_pf
    found.append((low <= buffer.feedforward_pf <= high,
                  f"the feedforward capacitor of {buffer.feedforward_pf:g} pF against the window {low:g} to {high:g} pF"))
    return found


def check(buffer):
    """Fail when the hand model misses a row, or a chosen value leaves what the equations allow."""
    problems = [text for met, text in findings(buffer) if not met]
    if problems:
        raise BufferError("the W buffer's hand model fails: " + "; ".join(problems))
    return buffer


def assemble(corners, points_by_corner, gamma_target):
    """The buffer from device data by corner name, without ngspice."""
    if not (math.isfinite(gamma_target) and 0 < gamma_target < 1):
        raise BufferError(f"a gamma target of {gamma_target} is not between 0 and 1")
    missing = sorted({name for name in GROUPS for corner in corners
                      if name not in points_by_corner.get(corner.name, {})})
    if missing:
        raise BufferError(f"device data lacks the groups {', '.join(missing)}")
    ratio = ratio_for_budget({corner.name: points_by_corner[corner.name] for corner in corners}, TAIL_UA)
    figures = models(corners, points_by_corner, TAIL_UA, ratio, FEEDFORWARD_PF)
    return check(Buffer(
        devices=devices_for(TAIL_UA, ratio), tail_ua=TAIL_UA, ratio=ratio, feedforward_pf=FEEDFORWARD_PF,
        figures=figures, gamma_target=gamma_target,
        tail_equation_ua=tail_for_gamma(corners, points_by_corner, ratio, FEEDFORWARD_PF, gamma_target),
        ratio_zout=ratio_for_zout(corners, points_by_corner, TAIL_UA, FEEDFORWARD_PF, ratio),
        window_pf=feedforward_window(corners, points_by_corner, TAIL_UA, ratio)))


def build(gamma_target, corners=None, workers=2):
    """Size the buffer from ngspice .op data at every corner of the specification."""
    corners = corners or corner_data.read()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(probe, corner) for corner in corners}
        points = {name: job.result() for name, job in jobs.items()}
    return assemble(corners, points, gamma_target)
