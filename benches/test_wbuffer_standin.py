"""Tests of the W buffer benches on behavioural stand-ins"""

import cmath
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

import wbuffer_loop
from conveyor_figures import read_data

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wbuffer"
CORNER = {"vdd": 3.3, "agnd": 1.65}
FOLLOWER = {
    "standin_offset": -2.5e-3, "standin_gm": 1e-3, "standin_r1": 1e6, "standin_c1": 3.979e-12,
    "standin_r2_up": 1e3, "standin_r2_down": 1e3, "standin_c2": 1.5915e-12, "standin_ro": 200.0, "standin_iq": 400e-6,
}
STARTUP = {"standin_r_up": 25e3, "standin_r_down": 33e3, "standin_c": 1e-12, "standin_shift": -3e-3}
SLOWER = 9.0
LOAD = 5e-12
EDGE = 1e-9


def parameter_lines(values):
    return [f".param {name}={value!r}" for name, value in values.items()]


def with_instance_parameters(lines, instances):
    """The deck's lines with parameters added to the named instances, each of which must be there once."""
    lines = list(lines)
    for name, parameters in instances.items():
        places = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        assert len(places) == 1, f"the deck has {len(places)} instances {name}"
        lines[places[0]] += f" {parameters}"
    return lines


def run_deck(folder, bench, standin, values, instances=None):
    """Run a bench deck under a stand-in with ngspice in folder and return the log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = with_instance_parameters((ROOT / "benches" / f"wbuffer_{bench}.sp").read_text().splitlines(), instances or {})
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([f"* {bench} on {standin}", f".include {CASES / standin}", *parameter_lines(CORNER | values), *lines[1:]]) + "\n")
    print(f"running wbuffer_{bench}.sp on {standin}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    assert "failed" not in done.stdout.lower(), done.stdout
    return done.stdout


def printed(text):
    """The values that echo and meas print as 'name = number', the latter with its 'at=' left out."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if found:
            values[found[1]] = float(found[2])
    return values


# the follower's closed form

def pole_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def return_ratio(frequency, scale=1.0, load=0.0):
    """gm R1 / ((1 + s/p1)(1 + s/p2)(1 + s Ro C_L)), the first pole slowed by scale.

    An AC run sits at ZN = AGND, where the stand-in's second pole takes standin_r2_down.
    """
    s = 2j * math.pi * np.asarray(frequency)
    p1 = 2 * math.pi * pole_hz(FOLLOWER["standin_r1"], FOLLOWER["standin_c1"] * scale)
    p2 = 2 * math.pi * pole_hz(FOLLOWER["standin_r2_down"], FOLLOWER["standin_c2"])
    gain = FOLLOWER["standin_gm"] * FOLLOWER["standin_r1"]
    return gain / ((1 + s / p1) * (1 + s / p2) * (1 + s * FOLLOWER["standin_ro"] * load))


def closed_loop(frequency, scale=1.0, load=0.0):
    ratio = return_ratio(frequency, scale, load)
    return ratio / (1 + ratio)


def band(start, stop):
    return np.logspace(math.log10(start), math.log10(stop), 200001)


def expected_gain(scale, load):
    gains = np.abs(closed_loop(band(1e3, 18e6), scale, load))
    peak = np.abs(closed_loop(band(1e3, 100e6), scale, load)).max()
    lag = -math.degrees(cmath.phase(complex(closed_loop(5e6, scale, load))))
    return gains.min(), peak, lag


# gain and lag

@pytest.mark.parametrize("unloaded, loaded", [(1.0, 1.0), (1.5, 1.0), (1.0, 1.5), (0.5, 1.5)])
def test_gain_takes_the_worse_load_against_the_closed_form(tmp_path, unloaded, loaded):
    instances = {"xdut_unloaded": f"c1_scale={unloaded}", "xdut_5pf": f"c1_scale={loaded}"}
    figures = printed(run_deck(tmp_path, "gain", "follower.spice", FOLLOWER, instances))

    # each copy against its own closed form
    alone, with_load = expected_gain(unloaded, 0.0), expected_gain(loaded, LOAD)
    for label, (low, peak, lag) in (("unloaded", alone), ("5pf", with_load)):
        print(f"{label}: gamma {figures[f'gamma_min_{label}']:.5f} to {figures[f'gamma_max_{label}']:.5f}, "
              f"lag {figures[f'lag_5mhz_{label}_deg']:.4f} against {low:.5f} to {peak:.5f}, {lag:.4f}")
        assert figures[f"gamma_min_{label}"] == pytest.approx(low, rel=2e-4)
        assert figures[f"gamma_max_{label}"] == pytest.approx(peak, rel=5e-4)
        assert figures[f"lag_5mhz_{label}_deg"] == pytest.approx(lag, rel=1e-3)

    # the worse of the two
    assert figures["gamma_min"] == pytest.approx(min(alone[0], with_load[0]), rel=2e-4)
    assert figures["gamma_max"] == pytest.approx(max(alone[1], with_load[1]), rel=5e-4)
    assert figures["lag_5mhz_deg"] == pytest.approx(max(alone[2], with_load[2]), rel=1e-3)


def test_gamma_min_ends_at_18_mhz():
    # the stand-in falls through the band edge, so a window 1 % off moves gamma_min by more than the tolerance
    edge, past = np.abs(closed_loop([18e6, 18.18e6], 1.5, 0.0))
    assert (edge - past) / edge > 5e-4


# output impedance

def test_zout_is_the_output_resistance_over_the_loop_at_10_mhz(tmp_path):
    figures = printed(run_deck(tmp_path, "zout", "follower.spice", FOLLOWER))

    # Ro / (1 + T) rises with frequency to the end of the band
    expected = abs(FOLLOWER["standin_ro"] / (1 + return_ratio(10e6)))
    print(f"zout_ohm {figures['zout_ohm']:.4f} against {expected:.4f}")
    assert figures["zout_ohm"] == pytest.approx(expected, rel=1e-4)
    assert expected > 1.04 * abs(FOLLOWER["standin_ro"] / (1 + return_ratio(9.5e6)))


# supply current and offset

def test_dc_reads_current_and_signed_offset(tmp_path):
    figures = printed(run_deck(tmp_path, "dc", "follower.spice", FOLLOWER))

    # 400 uA inside and the 10 uA of IBIAS
    print(f"iq_ua {figures['iq_ua']:.4f}, offset_mv {figures['offset_mv']:.5f}")
    assert figures["iq_ua"] == pytest.approx(410, rel=1e-6)

    # the input offset through a loop gain of gm R1
    gain = FOLLOWER["standin_gm"] * FOLLOWER["standin_r1"]
    assert figures["offset_mv"] == pytest.approx(-2.5 * gain / (1 + gain), rel=1e-5)


# overshoot

def second_order_overshoot_pct(r2):
    """Overshoot of gm R1 / ((1 + s/p1)(1 + s/p2)) in unity feedback, less the 1 ns edge's (wn tr)^2 / 24 of it."""
    p1 = 1 / (FOLLOWER["standin_r1"] * FOLLOWER["standin_c1"])
    p2 = 1 / (r2 * FOLLOWER["standin_c2"])
    natural = math.sqrt(p1 * p2 * (1 + FOLLOWER["standin_gm"] * FOLLOWER["standin_r1"]))
    damping = (p1 + p2) / (2 * natural)
    overshoot = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    return overshoot * (1 - (natural * EDGE) ** 2 / 24)


@pytest.mark.parametrize("up, down", [(1e3, 2e3), (2e3, 1e3)])
def test_step_takes_the_worse_direction_against_the_closed_form(tmp_path, up, down):
    # A 1 milliohm output keeps the 5 pF pole far above the loop, so the loop is second order.
    values = FOLLOWER | {"standin_ro": 1e-3, "standin_r2_up": up, "standin_r2_down": down}
    figures = printed(run_deck(tmp_path, "step", "follower.spice", values))

    rising, falling = second_order_overshoot_pct(up), second_order_overshoot_pct(down)
    print(f"overshoot up {figures['overshoot_up_pct']:.4f} against {rising:.4f}, down {figures['overshoot_down_pct']:.4f} against {falling:.4f}")
    assert figures["overshoot_up_pct"] == pytest.approx(rising, rel=2e-3)
    assert figures["overshoot_down_pct"] == pytest.approx(falling, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(max(rising, falling), rel=2e-3)

    # OUT's own step is the loop's DC gain times 100 mV
    gain = FOLLOWER["standin_gm"] * FOLLOWER["standin_r1"]
    assert figures["step_up_mv"] == pytest.approx(100 * gain / (1 + gain), rel=1e-4)


def test_step_prints_no_overshoot_when_out_does_not_follow(tmp_path):
    values = FOLLOWER | {"standin_gm": 0.5e-6}
    text = run_deck(tmp_path, "step", "follower.spice", values)
    print(text.strip().splitlines()[-2])
    figures = printed(text)
    assert "overshoot_pct" not in figures and "overshoot_up_pct" not in figures
    assert 0 < figures["step_up_mv"] < 50
    assert "less than half of each step" in text


# start-up

def startup_error_mv(step, tau):
    """|OUT - ZN| 1 us after a 1 ns ramp of ZN by step, for OUT settling to ZN + shift with one time constant."""
    left = step * tau / EDGE * (math.exp(EDGE / tau) - 1) * math.exp(-1e-6 / tau)
    return 1e3 * abs(STARTUP["standin_shift"] - left)


@pytest.mark.parametrize("up, down, slowed, worst", [
    (25e3, 33e3, None, "vdd_5pf"), (33e3, 25e3, None, "vss_5pf"),
    (25e3, 33e3, "vss_unloaded", "vss_unloaded"), (25e3, 33e3, "vdd_unloaded", "vdd_unloaded"),
])
def test_startup_takes_the_worst_rail_and_load_against_the_closed_form(tmp_path, up, down, slowed, worst):
    values = STARTUP | {"standin_r_up": up, "standin_r_down": down}
    instances = {f"xdut_{slowed}": f"r_scale={SLOWER}"} if slowed else {}
    figures = printed(run_deck(tmp_path, "startup", "startup.spice", values, instances))

    # ZN rises by AGND from VSS and falls by VDD - AGND from VDD, and OUT follows through its resistor into C and the load
    expected = {}
    for rail, step, resistance in (("vss", CORNER["agnd"], up), ("vdd", CORNER["agnd"] - CORNER["vdd"], down)):
        for label, load in (("unloaded", 0.0), ("5pf", LOAD)):
            scale = SLOWER if slowed == f"{rail}_{label}" else 1.0
            expected[f"{rail}_{label}"] = startup_error_mv(step, resistance * scale * (STARTUP["standin_c"] + load))
    for copy, value in expected.items():
        print(f"startup_{copy}_mv {figures[f'startup_{copy}_mv']:.4g} against {value:.4g}")
        assert figures[f"startup_{copy}_mv"] == pytest.approx(value, rel=5e-3)
    assert max(expected, key=expected.get) == worst
    assert figures["startup_mv"] == pytest.approx(expected[worst], rel=5e-3)


# phase margin

def margin_deg(scale, load):
    def excess(frequency):
        return abs(complex(return_ratio(frequency, scale, load))) - 1

    crossing = brentq(excess, 1e5, 1e10, xtol=1e-3)
    return 180 + math.degrees(cmath.phase(complex(return_ratio(crossing, scale, load)))), crossing


def loop_folder(folder, values, cell):
    """A run folder as signoff leaves it for the command: the netlist, the corner's header and the start-up file."""
    shutil.copy(CASES / cell, folder / "cells.spice")
    (folder / "header.spice").write_text("\n".join(parameter_lines(CORNER | values)) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SPICE_USERINIT_DIR": str(folder), "SIGNOFF_CORNER": "tt"}


def run_loop(folder, values, cell="follower.spice"):
    """Run the loop command as signoff does."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = loop_folder(folder, values, cell)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wbuffer_loop.py")], capture_output=True, text=True,
                          env=os.environ | environment)


def test_loop_command_prints_the_margins(tmp_path):
    done = run_loop(tmp_path, FOLLOWER)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "opened the gate of gamplifier (drain n1) from OUT" in done.stdout
    figures = printed(done.stdout)

    # the 5 pF pole makes the loaded loop the worse
    alone, with_load = margin_deg(1.0, 0.0)[0], margin_deg(1.0, LOAD)[0]
    assert figures["phase_margin_unloaded_deg"] == pytest.approx(alone, abs=0.1)
    assert figures["phase_margin_deg"] == pytest.approx(with_load, abs=0.1)


@pytest.mark.parametrize("unloaded, loaded", [(1.0, 1.0), (0.7, 2.0)])
def test_loop_takes_the_worse_load_against_the_closed_form(tmp_path, monkeypatch, unloaded, loaded):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    loop_folder(tmp_path, FOLLOWER, "follower.spice")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    # slow each copy by its own factor, in a copy of the deck
    deck = tmp_path / "wbuffer_loop.sp"
    lines = (ROOT / "benches" / "wbuffer_loop.sp").read_text().splitlines()
    deck.write_text("\n".join(with_instance_parameters(lines, {"xdut_unloaded": f"c1_scale={unloaded}", "xdut_5pf": f"c1_scale={loaded}"})) + "\n")
    wbuffer_loop.run_deck(tmp_path, tmp_path / "cells.spice", tmp_path / "header.spice", "tt", deck)
    figures = wbuffer_loop.loop_figures(*read_data(tmp_path / "wbuffer_loop.data", wbuffer_loop.LOOPS))

    # each copy against its own closed form
    alone, alone_hz = margin_deg(unloaded, 0.0)
    with_load, with_load_hz = margin_deg(loaded, LOAD)
    print(f"margins {figures['phase_margin_unloaded_deg']:.3f} and {figures['phase_margin_5pf_deg']:.3f} against {alone:.3f} and {with_load:.3f}")
    assert figures["phase_margin_unloaded_deg"] == pytest.approx(alone, abs=0.1)
    assert figures["phase_margin_5pf_deg"] == pytest.approx(with_load, abs=0.1)
    assert figures["unity_5pf_mhz"] == pytest.approx(with_load_hz / 1e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(min(alone, with_load), abs=0.1)


def test_loop_fails_when_the_return_ratio_stays_below_unity(tmp_path):
    done = run_loop(tmp_path, FOLLOWER | {"standin_gm": 0.5e-6})
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "below unity" in done.stdout
    assert "phase_margin_deg" not in done.stdout


def test_loop_fails_on_a_cell_whose_out_is_read_by_a_behavioural_source(tmp_path):
    done = run_loop(tmp_path, STARTUP, cell="startup.spice")
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "senses OUT" in done.stderr
    assert "phase_margin_deg" not in done.stdout


def test_loop_fails_when_ngspice_fails(tmp_path):
    # the stand-in's parameters are missing, so ngspice cannot build the circuit
    done = run_loop(tmp_path, {})
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "phase_margin_deg" not in done.stdout
