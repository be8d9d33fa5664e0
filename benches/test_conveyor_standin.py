"""Tests of the conveyor benches on behavioural stand-ins"""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import conveyor_figures
import conveyor_loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "conveyor"
CORNER = {"vdd": 3.3, "agnd": 1.65}
IDEAL = {
    "standin_rx_xp": 25.0, "standin_rx_xn": 30.0,
    "standin_lx_xp": 100e-9, "standin_lx_xn": 400e-9,
    "standin_alpha_xp": 1.01, "standin_alpha_xn": 0.975,
    "standin_offset_xp": 2e-3, "standin_offset_xn": -3e-3,
    "standin_idd": 500e-6,
}
LOOP = {
    "standin_gm": 1e-3, "standin_r1": 1e6, "standin_c1": 159.155e-12, "standin_r2": 1e3,
    "standin_c2_xp": 100e-12, "standin_c2_xn": 159.155e-12, "standin_ro": 10e3,
}


def parameter_lines(values):
    return [f".param {name}={value!r}" for name, value in values.items()]


def run_deck(folder, bench, standin, values):
    """Run a bench deck under a stand-in with ngspice in folder and return the log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = (ROOT / "benches" / f"conveyor_{bench}.sp").read_text().splitlines()
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([f"* {bench} on {standin}", f".include {CASES / standin}", *parameter_lines(CORNER | values), *lines[1:]]) + "\n")
    print(f"running conveyor_{bench}.sp on {standin}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    return done.stdout


def printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            values[name.strip()] = float(value)
    return values


def post(folder, bench):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conveyor_figures.py"), bench], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return printed(done.stdout)


def impedance(rx, lx, frequency):
    return math.hypot(rx, 2 * math.pi * frequency * lx)


@pytest.mark.parametrize("worse", ["xp", "xn"])
def test_rx_reads_the_series_impedance(tmp_path, worse):
    values = dict(IDEAL)
    if worse == "xp":
        values |= {"standin_rx_xp": 30.0, "standin_lx_xp": 400e-9, "standin_rx_xn": 25.0, "standin_lx_xn": 100e-9}
    run_deck(tmp_path, "rx", "ideal.spice", values)
    figures = post(tmp_path, "rx")

    # compare with |R + j 2 pi f L| at the band edges
    rx, lx = values[f"standin_rx_{worse}"], values[f"standin_lx_{worse}"]
    print(f"rx_6mhz {figures['rx_6mhz']:.3f} ohm against {impedance(rx, lx, 6e6):.3f} ohm")
    assert figures["rx_6mhz"] == pytest.approx(impedance(rx, lx, 6e6), rel=2e-3)
    assert figures["rx_18mhz"] == pytest.approx(impedance(rx, lx, 18e6), rel=2e-3)


def test_gain_reads_the_load_divider_and_the_lag(tmp_path):
    run_deck(tmp_path, "gain", "ideal.spice", IDEAL)
    figures = post(tmp_path, "gain")

    # worst gain error is XN at 270 ohm: 30 / (270 + 30)
    print(f"gain_error_pct {figures['gain_error_pct']:.4f}")
    assert figures["gain_error_pct"] == pytest.approx(100 * 30 / 300, rel=1e-3)
    assert figures["gain_xn_270"] == pytest.approx(270 / 300, rel=1e-4)

    # worst lag is XN at 1 kohm: atan(2 pi f L / (R_L + R))
    lag = math.degrees(math.atan(2 * math.pi * 18e6 * 400e-9 / 1030))
    print(f"lag_18mhz_deg {figures['lag_18mhz_deg']:.4f} against {lag:.4f}")
    assert figures["lag_18mhz_deg"] == pytest.approx(lag, rel=1e-3)


def test_alpha_reads_the_z_gain(tmp_path):
    run_deck(tmp_path, "alpha", "ideal.spice", IDEAL)
    figures = post(tmp_path, "alpha")
    print(f"alpha_error_pct {figures['alpha_error_pct']:.4f}")
    assert figures["alpha_error_pct"] == pytest.approx(2.5, rel=1e-3)
    assert figures["alpha_xp_mag"] == pytest.approx(1.01, rel=1e-5)


def test_dc_reads_offset_and_current(tmp_path):
    figures = printed(run_deck(tmp_path, "dc", "ideal.spice", IDEAL))

    # the offset source divides between R_x and the 1 kohm load
    expected = -3.0 * 1000 / 1030
    print(f"offset_x_signed_mv {figures['offset_x_signed_mv']:.4f} against {expected:.4f}")
    assert figures["offset_x_signed_mv"] == pytest.approx(expected, rel=1e-4)
    assert figures["offset_x_mv"] == pytest.approx(-expected, rel=1e-4)
    assert figures["offset_xp_mv"] == pytest.approx(2.0 * 1000 / 1025, rel=1e-4)

    # 500 uA inside and 10 uA into IBIAS
    assert figures["current_ua"] == pytest.approx(510, rel=1e-5)


def test_dc_takes_the_larger_offset_in_either_order(tmp_path):
    figures = printed(run_deck(tmp_path, "dc", "ideal.spice", IDEAL | {"standin_offset_xp": -4e-3, "standin_offset_xn": 1e-3}))
    assert figures["offset_x_signed_mv"] == pytest.approx(-4.0 * 1000 / 1025, rel=1e-4)


def two_pole_margin(c2, load):
    """Phase margin of gm R1 / ((1 + s/p1)(1 + s/p2)) times R_L / (R_L + Ro), in closed form."""
    gain = LOOP["standin_gm"] * LOOP["standin_r1"] * load / (load + LOOP["standin_ro"])
    p1 = 1 / (2 * math.pi * LOOP["standin_r1"] * LOOP["standin_c1"])
    p2 = 1 / (2 * math.pi * LOOP["standin_r2"] * c2)

    # solve (1 + x/p1^2)(1 + x/p2^2) = gain^2 for x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


@pytest.mark.parametrize("worse", ["xp", "xn"])
def test_loop_reads_the_two_pole_margin(tmp_path, worse, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    values = dict(LOOP)
    if worse == "xp":
        values |= {"standin_c2_xp": 159.155e-12, "standin_c2_xn": 100e-12}
    shutil.copy(CASES / "loop.spice", tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text("\n".join(parameter_lines(CORNER | values)) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SPICE_USERINIT_DIR": str(tmp_path)}

    # run the command as signoff does
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conveyor_loop.py")], capture_output=True, text=True,
                          env=os.environ | environment)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert "opened the gate of g3p from XP" in done.stdout and "opened the gate of g3n from XN" in done.stdout

    # the worst is the slower second pole's loop at 22 kohm, where the loop gain is highest
    expected = two_pole_margin(159.155e-12, 22e3)
    print(f"phase_margin_deg {figures['phase_margin_deg']:.3f} against {expected:.3f}")
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert figures[f"phase_margin_{worse}_22k_deg"] == figures["phase_margin_deg"]

    # every load of the other loop
    other = "xn" if worse == "xp" else "xp"
    for label, load in (("270", 270.0), ("1k", 1e3), ("3k", 3e3), ("11k", 11e3), ("22k", 22e3)):
        assert figures[f"phase_margin_{other}_{label}_deg"] == pytest.approx(two_pole_margin(100e-12, load), abs=0.3)


def test_loop_fails_on_a_cell_with_no_gate_on_x(tmp_path):
    shutil.copy(CASES / "ideal.spice", tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text("\n".join(parameter_lines(CORNER | IDEAL)) + "\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conveyor_loop.py")], capture_output=True, text=True,
                          env=os.environ | environment)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_loop_fails_when_ngspice_fails(tmp_path):
    shutil.copy(CASES / "loop.spice", tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text("\n".join(parameter_lines(CORNER)) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SPICE_USERINIT_DIR": str(tmp_path)}

    # the stand-in's parameters are missing, so ngspice cannot build the circuit
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conveyor_loop.py")], capture_output=True, text=True,
                          env=os.environ | environment)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
