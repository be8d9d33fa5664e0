"""Conveyor study decks"""

import concurrent.futures
import os
import pathlib
import string
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import corners as corner_data  # noqa: E402
from sizing import spice  # noqa: E402

TEMPLATE = ROOT / "sizing" / "templates" / "conveyor.spice"
CELL = ROOT / "cells" / "conveyor.spice"
RUNS = pathlib.Path(os.environ.get("CONVEYOR_RUNS", "/tmp/conveyor-study"))
LOADS = (270.0, 1e3, 3e3, 11e3, 22.1e3)

# the five corners of the specification and the two crossings
CORNERS = {corner.name: corner for corner in corner_data.read()}
CORNERS["ff_hot_low"] = corner_data.Corner("ff_hot_low", "ff", 2.97, 125, "bcs", "bcs", crossing=True)
CORNERS["ss_cold_high"] = corner_data.Corner("ss_cold_high", "ss", 3.63, -40, "wcs", "wcs", crossing=True)

# rows with the sizing's tighter R_x target; a negative limit is a least value
LIMITS = {"rx6": 43.41, "rx18": 200.0, "gain_err_pct": 1.0, "lag18": 20.0, "pm": -45.0, "pm_lc": -45.0,
          "crossings": 1.0, "alpha_err_pct": 3.0, "offset_mv": 5.0, "current_ua": 650.0, "out_ua": 1e9,
          "gm_open_db": -6.0, "pm_open": -45.0}

# capacitance added at each X for the open-load check, as the triode R_M and the wiring would add
OPEN_LOADS = (22.1e3, 1e9)
OPEN_X_F = 60e-15


def cell(fields, extra=(), remove=()):
    """The template filled with fields, with device lines added to a subcircuit or removed by name."""
    values = dict(fields, note="study copy", summary="study sizes")
    text = string.Template(TEMPLATE.read_text()).substitute(values)
    for name in remove:
        text = "\n".join(line for line in text.splitlines() if line.split()[:1] != [name])
    for line in extra:
        block, device = line.split(":", 1)
        text = text.replace(f".ends {block}", f"{device}\n.ends {block}")
    return text


def with_x_capacitance(text, farads):
    """The cell with a capacitor from each X to VSS, a stand-in for the load's and the wiring's capacitance."""
    return text.replace(".ends conveyor_loop", f"CXS X VSS {farads:g}\n.ends conveyor_loop")


def supplies():
    return ["VDD vdd 0 {vdd}", "VAG agnd 0 {agnd}", "IB vdd ib 10u"]


def run(deck_text, name):
    """Run one deck with one thread in its own folder under RUNS; return the folder and the output."""
    folder = RUNS / name
    return folder, spice.run_in(folder, deck_text, "deck", timeout=1200)


def devices(text):
    """Instance paths and kinds of the MOS devices of the bias and the XP loop."""
    found = []
    block = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1]
        elif words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_hv_"):
            prefix = {"conveyor_bias": "xc.xbias", "conveyor_loop": "xc.xlp"}.get(block)
            if prefix:
                found.append((f"{prefix}.{words[0].lower()}", words[5][-4]))
    return found


def op_deck(corner, text, load=1e3):
    """Operating point with every Y at AGND, Z held at AGND and the load at each X."""
    lines = [f"conveyor operating point at {corner.name}", corner.header(), text, *supplies(),
             "XC agnd agnd agnd xp xn zp zn agnd vdd 0 ib conveyor",
             f"RLP xp agnd {load}", f"RLN xn agnd {load}", "VZP zp agnd 0", "VZN zn agnd 0",
             ".control", "op",
             "let idd = -i(VDD)", "let offp = v(xp) - v(agnd)", "let offn = v(xn) - v(agnd)",
             "print idd offp offn"]
    for path, kind in devices(text):
        base = f"@n.{path}.nsg13_hv_{kind}mos"
        lines.append(f"print {base}[ids] {base}[vds] {base}[vdss] {base}[gm] {base}[gds]")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def ac_deck(corner, text, loads=LOADS):
    """Gain, lag and alpha with Y1 driven, then R_x with a current into each X, one copy per load."""
    lines = [f"conveyor ac at {corner.name}", corner.header(), text, *supplies(), "VY1 y1 agnd dc 0 ac 1"]
    for k, load in enumerate(loads):
        lines += [
            f"IB{k} vdd ib{k} 10u",
            f"XC{k} y1 agnd agnd xp{k} xn{k} zp{k} zn{k} agnd vdd 0 ib{k} conveyor",
            f"VSP{k} np{k} xp{k} 0", f"VSN{k} nn{k} xn{k} 0",
            f"RLP{k} np{k} agnd {load}", f"RLN{k} nn{k} agnd {load}",
            f"IIP{k} agnd np{k} dc 0 ac 0", f"IIN{k} agnd nn{k} dc 0 ac 0",
            f"VZP{k} zp{k} agnd 0", f"VZN{k} zn{k} agnd 0",
        ]
    lines += [".control", "op", "ac dec 40 1 200meg", "alter VY1 acmag = 0"]
    for k in range(len(loads)):
        lines += [f"alter IIP{k} acmag = 1", f"alter IIN{k} acmag = 1"]
    lines += ["ac dec 40 1 200meg", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    columns = []
    for k in range(len(loads)):
        columns += [f"ac1.v(xp{k})", f"ac1.v(xn{k})", f"ac1.i(VZP{k})", f"ac1.i(VZN{k})",
                    f"ac2.v(xp{k})", f"ac2.v(xn{k})", f"ac2.i(VSP{k})", f"ac2.i(VSN{k})"]
    lines += ["wrdata ac.txt " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines)


def loop_deck(corner, text, loads=LOADS):
    """Return ratio of the XP loop at its pair-3 gate by voltage and current injection, with its own bias."""
    lines = [f"conveyor loop at {corner.name}", corner.header(), text, *supplies()]
    for k, load in enumerate(loads):
        bias = f"ib{k} vbp{k} vcp{k} vcn{k} vci{k} vfn{k} vfp{k} vdd 0"
        lines += [
            f"IB{k} vdd ib{k} 10u",
            f"XB{k} {bias} conveyor_bias",
            f"XL{k} agnd agnd agnd agnd agnd m{k} x{k} z{k} {bias} conveyor_loop",
            f"RL{k} x{k} agnd {load}", f"VZ{k} z{k} agnd 0",
            f"VI{k} m{k} x{k} dc 0 ac 1", f"II{k} 0 x{k} dc 0 ac 0",
        ]
    lines += [".control", "op", "ac dec 40 10 2g"]
    for k in range(len(loads)):
        lines += [f"alter VI{k} acmag = 0", f"alter II{k} acmag = 1"]
    lines += ["ac dec 40 10 2g", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    columns = []
    for k in range(len(loads)):
        columns += [f"ac1.v(x{k})", f"ac1.i(VI{k})", f"ac2.v(x{k})", f"ac2.i(VI{k})"]
    lines += ["wrdata loop.txt " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines)


def opened_deck(corner, text, loads=LOADS):
    """The XP loop opened at its pair-3 gate by 1 MH and 1 F, beside a closed XN loop on the same bias."""
    lines = [f"conveyor loop opened at {corner.name}", corner.header(), text, *supplies()]
    for k, load in enumerate(loads):
        bias = f"ib{k} vbp{k} vcp{k} vcn{k} vci{k} vfn{k} vfp{k} vdd 0"
        lines += [
            f"IB{k} vdd ib{k} 10u",
            f"XB{k} {bias} conveyor_bias",
            f"XL{k} agnd agnd agnd agnd agnd m{k} x{k} z{k} {bias} conveyor_loop",
            f"XN{k} agnd agnd agnd agnd agnd n{k} n{k} w{k} {bias} conveyor_loop",
            f"RL{k} x{k} agnd {load}", f"VZ{k} z{k} agnd 0", f"RN{k} n{k} agnd {load}", f"VW{k} w{k} agnd 0",
            f"LB{k} x{k} m{k} 1meg", f"CB{k} m{k} s{k} 1", f"VS{k} s{k} agnd dc 0 ac 1",
        ]
    lines += [".control", "ac dec 40 1 10g", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines += ["wrdata opened.txt " + " ".join(f"v(x{k}) v(m{k})" for k in range(len(loads))), ".endc", ".end"]
    return "\n".join(lines)


def range_deck(corner, text, load):
    """X against Y1 swept from AGND to VDD and from AGND to 0 V, and against Y1 = Y2 swept together, with the
    load at each X. Both sweeps start at AGND, where the operating point converges."""
    lines = [f"conveyor input range at {corner.name}", corner.header(), text, *supplies(),
             "IB2 vdd ib2 10u", "VY1 y1 0 dc {agnd}",
             "XS y1 agnd agnd sp sn szp szn agnd vdd 0 ib conveyor",
             f"RLP sp agnd {load}", f"RLN sn agnd {load}", "VZP szp agnd 0", "VZN szn agnd 0",
             "XM y1 y1 agnd cp cn czp czn agnd vdd 0 ib2 conveyor",
             f"RMP cp agnd {load}", f"RMN cn agnd {load}", "VMP czp agnd 0", "VMN czn agnd 0",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"dc VY1 {corner.agnd:g} {corner.vdd:g} 0.005",
             "wrdata range_up.txt v(y1) v(sp) v(sn) v(cp) v(cn) v(agnd)",
             f"dc VY1 {corner.agnd:g} 0 -0.005",
             "wrdata range_down.txt v(y1) v(sp) v(sn) v(cp) v(cn) v(agnd)", ".endc", ".end"]
    return "\n".join(lines)


def table(path):
    """Names and columns of a wrdata file."""
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    return names, data


def complex_columns(path):
    """Frequency and the complex vectors of a wrdata file of an .ac run."""
    _, data = table(path)
    return data[:, 0], [data[:, index] + 1j * data[:, index + 1] for index in range(1, data.shape[1], 2)]


def ac_figures(folder, loads=LOADS):
    """Gain at 1 Hz, lag at 18 MHz, complex alpha error at 5 MHz and R_x up to 6 and 18 MHz per load."""
    f, values = complex_columns(folder / "ac.txt")

    def at(array, hz):
        return float(np.interp(np.log(hz), np.log(f), array))

    def upto(array, hz):
        return float(np.max(array[f <= hz * 1.0001]))

    found = {}
    for k, load in enumerate(loads):
        gain_p, gain_n, z_p, z_n, v_p, v_n, i_p, i_n = values[8 * k: 8 * k + 8]
        r_p, r_n = np.abs(v_p / i_p), np.abs(v_n / i_n)
        alpha_p, alpha_n = z_p / (gain_p / load), z_n / (gain_n / load)
        found[load] = {
            "gain_p": float(np.real(gain_p[0])), "gain_n": float(np.real(gain_n[0])),
            "lag18": max(at(-np.degrees(np.angle(gain_p)), 18e6), at(-np.degrees(np.angle(-gain_n)), 18e6)),
            "alpha_err": max(at(np.abs(alpha_p - 1), 5e6), at(np.abs(alpha_n - 1), 5e6)),
            "rx6": max(upto(r_p, 6e6), upto(r_n, 6e6)), "rx18": max(upto(r_p, 18e6), upto(r_n, 18e6)),
        }
    return found


def margins(f, loop):
    """Phase margin at each unity crossing of a return ratio."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    phase = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    return [180 + phase[index] for index in range(1, len(f)) if (magnitude[index - 1] >= 1) != (magnitude[index] >= 1)]


def return_ratios(folder, loads=LOADS):
    """Return ratio by double injection: T = i2/(i1 v2 - i2^2) - 1 for a gate that draws no DC current."""
    f, values = complex_columns(folder / "loop.txt")
    found = {}
    for k, load in enumerate(loads):
        _, i1, v2, i2 = values[4 * k: 4 * k + 4]
        found[load] = i2 / (i1 * v2 - i2 ** 2) - 1
    return f, found


def loop_figures(folder, loads=LOADS):
    f, found = return_ratios(folder, loads)
    return {load: margins(f, loop) for load, loop in found.items()}


def gain_margin_db(f, loop):
    """-20 log |T| where the phase first falls through -180 degrees; a loop that never gets there has none."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase = phase - 360 * np.round(phase[0] / 360)
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    return float(-20 * np.log10(np.abs(loop[below[0]]))) if len(below) else float("inf")


def open_figures(folder, loads=OPEN_LOADS):
    """Smallest gain margin and phase margin at the large and open loads."""
    f, found = return_ratios(folder, loads)
    gains, phases = [], []
    for loop in found.values():
        gains.append(gain_margin_db(f, loop))
        crossing = margins(f, loop)
        phases.append(crossing[0] if len(crossing) == 1 else float("-inf"))
    return {"gm_open_db": min(gains), "pm_open": min(phases)}


def opened_figures(folder, loads=LOADS):
    f, values = complex_columns(folder / "opened.txt")
    return {load: margins(f, -values[2 * k] / values[2 * k + 1]) for k, load in enumerate(loads)}


def summary(op_text, ac, loop, opened, unloaded):
    """The rows' figures at one corner, and the open-load check."""
    values = spice.values(op_text)
    gains = [abs(ac[load][key]) for load in (270.0, 11e3, 22.1e3) for key in ("gain_p", "gain_n")]
    return {
        "rx6": max(row["rx6"] for row in ac.values()),
        "rx18": max(row["rx18"] for row in ac.values()),
        "gain_err_pct": 100 * max(abs(1 - gain) for gain in gains),
        "lag18": ac[1e3]["lag18"],
        "pm": min(min(found, default=float("nan")) for found in loop.values()),
        "pm_lc": min(min(found, default=float("nan")) for found in opened.values()),
        "crossings": max(len(found) for found in opened.values()),
        "alpha_err_pct": 100 * ac[3e3]["alpha_err"],
        "offset_mv": 1e3 * max(abs(values["offp"]), abs(values["offn"])),
        "current_ua": 1e6 * values["idd"],
        "out_ua": 1e6 * values["@n.xc.xlp.xon.nsg13_hv_nmos[ids]"],
        **unloaded,
    }


def evaluate(text, names, tag):
    """Every row at every named corner, two ngspice runs at a time."""
    def one(name):
        corner = CORNERS[name]
        print(f"study: {tag} at {name}", flush=True)
        _, op_text = run(op_deck(corner, text), f"{tag}-op-{name}")
        folder, _ = run(ac_deck(corner, text), f"{tag}-ac-{name}")
        ac = ac_figures(folder)
        folder, _ = run(loop_deck(corner, text), f"{tag}-loop-{name}")
        loop = loop_figures(folder)
        folder, _ = run(opened_deck(corner, text), f"{tag}-opened-{name}")
        opened = opened_figures(folder)
        folder, _ = run(loop_deck(corner, with_x_capacitance(text, OPEN_X_F), OPEN_LOADS), f"{tag}-open-{name}")
        return summary(op_text, ac, loop, opened, open_figures(folder))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(one, name) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def show(tag, results):
    """Print the figures by corner, a mark on each that misses its limit, and the worst of each."""
    keys = list(LIMITS)
    print(f"{tag:>14} " + " ".join(f"{key:>13}" for key in keys))
    for name, row in results.items():
        cells = []
        for key in keys:
            limit, value = LIMITS[key], row[key]
            fails = not value >= -limit if limit < 0 else not value <= limit
            cells.append(f"{value:12.2f}{'!' if fails else ' '}")
        print(f"{name:>14} " + " ".join(cells))
    worst = {key: (min if LIMITS[key] < 0 else max)(row[key] for row in results.values()) for key in keys}
    print(f"{'worst':>14} " + " ".join(f"{worst[key]:12.2f} " for key in keys))
    return worst
