"""W buffer study decks"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import corners as corner_data  # noqa: E402
from sizing import spice  # noqa: E402

CELL = ROOT / "cells" / "wbuffer.spice"
RUNS = pathlib.Path(os.environ.get("WBUFFER_RUNS", "/tmp/wbuffer-study"))
LOADS_PF = (0.0, 5.0)
STEP_V = 0.1

# the five corners of the specification, and fast hot at 2.97 V and slow cold at 3.63 V with both passive
# corners
CORNERS = {corner.name: corner for corner in corner_data.read()}
for passive in ("wcs", "bcs"):
    CORNERS[f"ff_hot_low_{passive}"] = corner_data.Corner(f"ff_hot_low_{passive}", "ff", 2.97, 125, passive, passive,
                                                          True)
    CORNERS[f"ss_cold_high_{passive}"] = corner_data.Corner(f"ss_cold_high_{passive}", "ss", 3.63, -40, passive,
                                                            passive, True)

# rows of the block; a negative limit is a least value
LIMITS = {"gamma_min": -0.95, "gamma_max": 1.05, "lag_5mhz": 3.0, "zout": 80.0, "iq": 540.0,
          "overshoot": 10.0, "pm": -60.0, "crossings": 1.0, "startup": 10.0, "offset_mv": 10.0}


def opened(text):
    """The cell with the feedback device's gate on a new port FB, as wbuffer_open."""
    lines = []
    found = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "wbuffer":
            line = line.replace(".subckt wbuffer", ".subckt wbuffer_open") + " FB"
        elif words and words[0].lower() == ".ends" and len(words) > 1 and words[1] == "wbuffer":
            line = ".ends wbuffer_open"
        elif words and words[0].startswith("X") and len(words) > 5 and words[2] == "OUT" and words[5].startswith("sg13"):
            words[2] = "FB"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError(f"{found} gates on OUT in the cell")
    return "\n".join(lines) + "\n"


def supplies():
    return ["VDD vdd 0 {vdd}", "VAG agnd 0 {agnd}"]


def run(deck_text, name):
    """Run one deck with one thread in its own folder under RUNS; return the folder and the output."""
    folder = RUNS / name
    return folder, spice.run_in(folder, deck_text, "deck", timeout=1200)


def devices(text):
    """Instance names and kinds of the MOS devices of the cell."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_hv_"):
            found.append((words[0].lower(), words[5][-4]))
    return found


def op_deck(corner, text, zn="{agnd}"):
    """Operating point with ZN at a given potential, no load."""
    lines = [f"wbuffer operating point at {corner.name}", corner.header(), text, *supplies(),
             "IB vdd ib 10u", f"VZN zn 0 {zn}", "XB vdd 0 zn out ib wbuffer",
             ".control", "op",
             "let idd = -i(VDD)", "let offset = v(out) - v(zn)", "print idd offset",
             "print " + " ".join(f"v(xb.{net})" for net in ("gn", "gp", "m", "t", "da", "db", "ea", "vbp", "vci"))]
    for name, kind in devices(text):
        base = f"@n.xb.{name}.nsg13_hv_{kind}mos"
        lines.append(f"print {base}[ids] {base}[vds] {base}[vdss] {base}[gm] {base}[gds] {base}[gmb] {base}[cgg]")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def ac_deck(corner, text, loads=LOADS_PF):
    """OUT/ZN with each load, and a current into OUT with ZN at AGND, in one .ac run."""
    lines = [f"wbuffer ac at {corner.name}", corner.header(), text, *supplies(), "VZN zn agnd dc 0 ac 1"]
    for k, load in enumerate(loads):
        lines += [f"IB{k} vdd ib{k} 10u", f"VZ{k} zn zn{k} 0", f"XB{k} vdd 0 zn{k} out{k} ib{k} wbuffer"]
        if load:
            lines.append(f"CL{k} out{k} 0 {load}p")
    lines += ["IBZ vdd ibz 10u", "XBZ vdd 0 agnd outz ibz wbuffer", "IZ 0 outz dc 0 ac 1",
              ".control", "ac dec 40 1k 200meg", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata ac.txt " + " ".join(f"v(out{k})" for k in range(len(loads))) + " v(outz) "
              + " ".join(f"i(VZ{k})" for k in range(len(loads))), ".endc", ".end"]
    return "\n".join(lines)


def loop_deck(corner, text, loads=LOADS_PF):
    """Return ratio with the feedback gate fed through 1 F from the source and held at OUT by 1 GH."""
    lines = [f"wbuffer loop at {corner.name}", corner.header(), text, opened(text), *supplies(),
             "VZN zn agnd 0"]
    for k, load in enumerate(loads):
        lines += [f"IB{k} vdd ib{k} 10u", f"XB{k} vdd 0 zn out{k} ib{k} fb{k} wbuffer_open",
                  f"LB{k} out{k} fb{k} 1g", f"CB{k} fb{k} s{k} 1", f"VS{k} s{k} 0 dc 0 ac 1"]
        if load:
            lines.append(f"CL{k} out{k} 0 {load}p")
    lines += [".control", "ac dec 40 10k 10g", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata loop.txt " + " ".join(f"v(out{k}) v(fb{k})" for k in range(len(loads))), ".endc", ".end"]
    return "\n".join(lines)


def step_deck(corner, text, load_pf=5.0):
    """A 100 mV step up at ZN at 200 ns and back down at 1.2 us, with the load at OUT."""
    lines = [f"wbuffer step at {corner.name}", corner.header(), text, *supplies(),
             f"VZN zn agnd dc 0 pulse(0 {STEP_V} 200n 1n 1n 1u 10u)", "IB vdd ib 10u",
             "XB vdd 0 zn out ib wbuffer", f"CL out 0 {load_pf}p",
             ".control", "tran 0.1n 2.2u 0 0.1n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata step.txt v(out) v(zn)", ".endc", ".end"]
    return "\n".join(lines)


def startup_deck(corner, text, rail):
    """VDD ramps from 0 V in 10 us with ZN at a rail, and ZN goes to AGND at 20 us in 1 ns."""
    ramp = "0 0 1u 0 11u {vdd}"
    if rail == "vss":
        zn = "0 0 20u 0 20.001u {agnd}"
    else:
        zn = "0 0 1u 0 11u {vdd} 20u {vdd} 20.001u {agnd}"
    lines = [f"wbuffer start-up from {rail} at {corner.name}", corner.header(), text,
             f"VDD vdd 0 pwl({ramp})", f"VZN zn 0 pwl({zn})", "IB vdd ib 10u",
             "XB vdd 0 zn out ib wbuffer", "CL out 0 5p",
             ".control", "tran 2n 22u 0 2n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata startup.txt v(out) v(zn)", ".endc", ".end"]
    return "\n".join(lines)


def dc_deck(corner, text, span=0.6):
    """OUT against ZN swept over AGND plus or minus span, no load."""
    lines = [f"wbuffer input range at {corner.name}", corner.header(), text, *supplies(),
             "IB vdd ib 10u", "VZN zn 0 dc {agnd}", "XB vdd 0 zn out ib wbuffer",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"dc VZN {corner.agnd:g} {corner.agnd + span:g} 0.005", "wrdata up.txt v(zn) v(out) i(VDD)",
             f"dc VZN {corner.agnd:g} {corner.agnd - span:g} -0.005", "wrdata down.txt v(zn) v(out) i(VDD)",
             ".endc", ".end"]
    return "\n".join(lines)


def table(path):
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    return names, data


def complex_columns(path):
    _, data = table(path)
    return data[:, 0], [data[:, index] + 1j * data[:, index + 1] for index in range(1, data.shape[1], 2)]


def ac_figures(folder, loads=LOADS_PF):
    """Gamma, lag and |Zout| from the .ac run. The 40 points a decade miss 18, 100 and 10 MHz, so each range
    also takes the value interpolated at its end."""
    f, values = complex_columns(folder / "ac.txt")

    def at(array, hz):
        return float(np.interp(np.log(hz), np.log(f), array))

    def upto(array, hz, pick):
        return pick(float(pick(array[f <= hz])), at(array, hz))

    found = {}
    for k, load in enumerate(loads):
        gain = values[k]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        found[load] = {"gamma_min": upto(np.abs(gain), 18e6, min), "gamma_max": upto(np.abs(gain), 100e6, max),
                       "lag_5mhz": -at(phase, 5e6)}
    z = np.abs(values[len(loads)])
    for k, load in enumerate(loads):
        admittance = values[len(loads) + 1 + k]
        found[load]["c_in_5mhz_pf"] = 1e12 * at(admittance.imag, 5e6) / (2 * np.pi * 5e6)
    return found, upto(z, 10e6, max), at(z, 10e6)


def margins(f, loop):
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    phase = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    return [(float(f[index]), 180 + float(phase[index])) for index in range(1, len(f))
            if (magnitude[index - 1] >= 1) != (magnitude[index] >= 1)]


def loop_figures(folder, loads=LOADS_PF):
    f, values = complex_columns(folder / "loop.txt")
    found = {}
    for k, load in enumerate(loads):
        loop = -values[2 * k] / values[2 * k + 1]
        found[load] = {"crossings": margins(f, loop), "t_dc": float(np.abs(loop[0]))}
    return found


def step_figures(folder):
    _, data = table(folder / "step.txt")
    time, out = data[:, 0], data[:, 1]

    def settle(t0, t1, sign):
        window = (time > t0) & (time < t1)
        before = out[(time > t0 - 50e-9) & (time < t0)].mean()
        final = out[(time > t1 - 100e-9) & (time < t1)].mean()
        swing = final - before
        peak = out[window].max() if sign > 0 else out[window].min()
        return 100 * (peak - final) / swing, swing

    up, swing_up = settle(200e-9, 1.2e-6, 1)
    down, swing_down = settle(1.2e-6, 2.2e-6, -1)
    return {"overshoot": max(up, down), "swing_up": swing_up, "swing_down": swing_down}


def startup_figure(folder):
    _, data = table(folder / "startup.txt")
    time, out, zn = data[:, 0], data[:, 1], data[:, 2]
    return float(np.interp(21.001e-6, time, out - zn))


def follow_range(folder, agnd, limit=10e-3):
    """ZN - AGND range around 0 where |OUT - ZN| stays within limit."""
    _, up = table(folder / "up.txt")
    _, down = table(folder / "down.txt")
    data = np.vstack([down[::-1], up[1:]])
    zn, out = data[:, 1], data[:, 2]
    error = np.abs(out - zn)
    centre = int(np.argmin(np.abs(zn - agnd)))
    low = high = centre
    while low > 0 and error[low - 1] <= limit:
        low -= 1
    while high < len(zn) - 1 and error[high + 1] <= limit:
        high += 1
    return zn[low] - agnd, zn[high] - agnd


def summary(op_text, ac, zout, loop, step, starts, span):
    values = spice.values(op_text)
    pms = [crossing[1] for row in loop.values() for crossing in row["crossings"]]
    return {
        "gamma_min": min(row["gamma_min"] for row in ac.values()),
        "gamma_max": max(row["gamma_max"] for row in ac.values()),
        "lag_5mhz": max(row["lag_5mhz"] for row in ac.values()),
        "zout": zout,
        "iq": 1e6 * values["idd"],
        "overshoot": step["overshoot"],
        "pm": min(pms) if pms else float("nan"),
        "crossings": max(len(row["crossings"]) for row in loop.values()),
        "startup": 1e3 * max((abs(value) for value in starts), default=float("nan")),
        "offset_mv": 1e3 * values["offset"],
        "range_low": span[0],
        "range_high": span[1],
        "c_in_pf": ac[0.0]["c_in_5mhz_pf"],
        "c_in_5pf_pf": ac[LOADS_PF[-1]]["c_in_5mhz_pf"],
    }


def evaluate(text, names, tag, range_span=0.6, quick=False):
    """Every row at every named corner, two ngspice runs at a time; quick leaves out the start-up and the
    input range."""
    def one(name):
        corner = CORNERS[name]
        print(f"study: {tag} at {name}", flush=True)
        _, op_text = run(op_deck(corner, text), f"{tag}-op-{name}")
        folder, _ = run(ac_deck(corner, text), f"{tag}-ac-{name}")
        ac, zout, _ = ac_figures(folder)
        folder, _ = run(loop_deck(corner, text), f"{tag}-loop-{name}")
        loop = loop_figures(folder)
        folder, _ = run(step_deck(corner, text), f"{tag}-step-{name}")
        step = step_figures(folder)
        starts, span = [], (float("nan"), float("nan"))
        for rail in () if quick else ("vss", "vdd"):
            folder, _ = run(startup_deck(corner, text, rail), f"{tag}-startup-{rail}-{name}")
            starts.append(startup_figure(folder))
        if not quick:
            folder, _ = run(dc_deck(corner, text, range_span), f"{tag}-range-{name}")
            span = follow_range(folder, corner.agnd)
        return summary(op_text, ac, zout, loop, step, starts, span)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(one, name) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def show(tag, results):
    """Print the figures by corner, a mark on each that misses its limit, and the worst of each."""
    keys = list(LIMITS) + ["range_low", "range_high"]
    print(f"{tag:>18} " + " ".join(f"{key:>10}" for key in keys))
    for name, row in results.items():
        cells = []
        for key in keys:
            limit, value = LIMITS.get(key), row[key]
            fails = False
            if limit is not None:
                fails = not value >= -limit if limit < 0 else not abs(value) <= limit
            cells.append(f"{value:9.3f}{'!' if fails else ' '}")
        print(f"{name:>18} " + " ".join(cells))
    return results


def operating_point(text, name, zn="{agnd}"):
    """Device data of the cell at one corner by instance name, and the printed values."""
    _, output = run(op_deck(CORNERS[name], text, zn), f"devices-{name}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*@n\.xb\.(\S+)\.nsg13_hv_\wmos\[(\w+)\]\s*=\s*(\S+)", line)
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return found, spice.values(output)
