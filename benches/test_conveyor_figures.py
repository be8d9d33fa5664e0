"""Tests of the conveyor bench figures"""

import cmath
import math
import os
import subprocess
import sys

import pytest

import conveyor_figures as figures
from conveyor_figures import FigureError

SCRIPT = figures.__file__


def write_data(path, frequencies, vectors):
    """An ngspice wrdata file with one scale and named complex vectors."""
    names = list(vectors)
    lines = [" ".join(["frequency", *(name for name in names for _ in (0, 1))])]
    for index, frequency in enumerate(frequencies):
        values = [frequency]
        for name in names:
            values += [vectors[name][index].real, vectors[name][index].imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# reading data

def test_reads_complex_vectors(tmp_path):
    write_data(tmp_path / "d.data", [1.0, 2.0], {"z_xp": [1 + 2j, 3 - 4j], "z_xn": [5j, -1]})
    frequencies, vectors = figures.read_data(tmp_path / "d.data", ["z_xp", "z_xn"])
    assert frequencies == [1.0, 2.0]
    assert vectors["z_xp"] == [1 + 2j, 3 - 4j]
    assert vectors["z_xn"] == [5j, -1]


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.read_data(tmp_path / "none.data", ["z_xp"])


@pytest.mark.parametrize("text, complaint", [
    ("", "no data"),
    ("frequency z_xp z_xp\n", "no data"),
    ("freq z_xp z_xp\n1 2 3\n", "frequency"),
    ("frequency z_xp\n1 2\n", "no complex vector"),
    ("frequency z_xn z_xn\n1 2 3\n", "no complex vector"),
    ("frequency z_xp z_xp\n1 2\n", "columns"),
    ("frequency z_xp z_xp\n1 2 x\n", "not numeric"),
    ("frequency z_xp z_xp\n1 nan 3\n", "not finite"),
    ("frequency z_xp z_xp\n2 1 1\n1 1 1\n", "do not rise"),
])
def test_refuses_garbled_data(tmp_path, text, complaint):
    (tmp_path / "d.data").write_text(text)
    print(f"expecting a complaint about {complaint}")
    with pytest.raises(FigureError, match=complaint):
        figures.read_data(tmp_path / "d.data", ["z_xp"])


# R_x

def test_rx_band_edge_is_interpolated():
    frequencies = [1e3, 5e6, 7e6, 17e6, 19e6]
    magnitudes = [10, 20, 40, 60, 80]
    share = math.log(6 / 5) / math.log(7 / 5)
    assert figures.largest_to(frequencies, magnitudes, 6e6) == pytest.approx(20 + 20 * share)


def test_rx_peak_just_past_the_band_is_left_out():
    frequencies = [1e3, 5.99e6, 6.0e6, 6.01e6, 20e6]
    magnitudes = [10, 20, 30, 500, 40]
    assert figures.largest_to(frequencies, magnitudes, 6e6) == 30
    assert figures.largest_to(frequencies, magnitudes, 18e6) == 500


def test_rx_peak_just_inside_the_band_counts():
    frequencies = [1e3, 5.99e6, 6.01e6, 20e6]
    magnitudes = [10, 500, 30, 40]
    assert figures.largest_to(frequencies, magnitudes, 6e6) == 500


@pytest.mark.parametrize("frequencies", [[1e3, 5e6], [7e6, 20e6]])
def test_rx_refuses_a_sweep_that_misses_the_band(frequencies):
    with pytest.raises(FigureError, match="does not reach"):
        figures.largest_to(frequencies, [1, 2], 6e6)


def test_rx_refuses_a_sweep_that_starts_high():
    frequencies = [2e3, 1e7, 2e7]
    with pytest.raises(FigureError, match="starts at"):
        figures.rx_figures(frequencies, {"z_xp": [1, 1, 1], "z_xn": [1, 1, 1]})


@pytest.mark.parametrize("larger", ["z_xp", "z_xn"])
def test_rx_takes_the_larger_x_in_either_order(larger):
    frequencies = sweep(100, 20e6, 20)
    impedances = {name: [complex(40 if name == larger else 20, 0) for _ in frequencies] for name in ("z_xp", "z_xn")}
    found = figures.rx_figures(frequencies, impedances)
    assert found["rx_6mhz"] == pytest.approx(40)
    assert found["rx_18mhz"] == pytest.approx(40)
    assert found[f"rx_6mhz_{larger.removeprefix('z_')}"] == pytest.approx(40)


def test_rx_takes_the_magnitude():
    frequencies = sweep(100, 20e6, 20)
    impedances = {"z_xp": [complex(30, -40)] * len(frequencies), "z_xn": [complex(0, 10)] * len(frequencies)}
    assert figures.rx_figures(frequencies, impedances)["rx_6mhz"] == pytest.approx(50)


# gain and lag

def dc_gains(**changes):
    gains = {name: (1.0 if "_xp" in name else -1.0) + 0j for name in figures.GAIN_NAMES}
    return gains | changes


def lag_gains(xp_deg, xn_deg):
    return {"g_xp_1k": cmath.rect(1, -math.radians(xp_deg)), "g_xn_1k": -cmath.rect(1, -math.radians(xn_deg))}


@pytest.mark.parametrize("name", ["g_xp_270", "g_xn_22k"])
def test_gain_takes_the_worst_load_and_x(name):
    ideal = 1 if "_xp" in name else -1
    found = figures.gain_figures(dc_gains(**{name: ideal * 0.985 + 0j, "g_xp_11k": 0.995 + 0j}), lag_gains(5, 5))
    assert found["gain_error_pct"] == pytest.approx(1.5)


def test_gain_error_is_positive_for_a_gain_above_one():
    found = figures.gain_figures(dc_gains(g_xn_11k=-1.012 + 0j), lag_gains(5, 5))
    assert found["gain_error_pct"] == pytest.approx(1.2)


def test_gain_catches_an_xn_of_the_wrong_sign():
    found = figures.gain_figures(dc_gains(g_xn_270=1.0 + 0j), lag_gains(5, 5))
    assert found["gain_error_pct"] == pytest.approx(200)


@pytest.mark.parametrize("xp_deg, xn_deg", [(12, 19), (19, 12)])
def test_lag_takes_the_larger_in_either_order(xp_deg, xn_deg):
    found = figures.gain_figures(dc_gains(), lag_gains(xp_deg, xn_deg))
    assert found["lag_18mhz_deg"] == pytest.approx(19)


def test_lag_is_measured_against_180_degrees_at_xn():
    found = figures.gain_figures(dc_gains(), lag_gains(0, 20.5))
    assert found["lag_xn_1k_deg"] == pytest.approx(20.5)
    assert found["lag_18mhz_deg"] == pytest.approx(20.5)


def test_lag_refuses_a_zero_gain():
    with pytest.raises(FigureError, match="no phase"):
        figures.gain_figures(dc_gains(), {"g_xp_1k": 0j, "g_xn_1k": -1 + 0j})


def test_gain_refuses_a_name_without_x():
    with pytest.raises(FigureError, match="neither"):
        figures.gain_figures({"g_270": 1 + 0j}, lag_gains(1, 1))


# alpha

@pytest.mark.parametrize("xp, xn", [(1.031, 0.99), (0.99, 0.969)])
def test_alpha_takes_the_worse_x_in_either_order(xp, xn):
    found = figures.alpha_figures({"alpha_xp": complex(xp), "alpha_xn": complex(xn)})
    assert found["alpha_error_pct"] == pytest.approx(3.1)
    assert found["alpha_mag_error_pct"] == pytest.approx(3.1)


def test_alpha_counts_a_phase_error():
    found = figures.alpha_figures({"alpha_xp": cmath.rect(1, math.radians(-2)), "alpha_xn": 1 + 0j})
    assert found["alpha_error_pct"] == pytest.approx(100 * 2 * math.sin(math.radians(1)))
    assert found["alpha_xp_phase_deg"] == pytest.approx(-2)
    assert found["alpha_mag_error_pct"] == pytest.approx(0, abs=1e-9)


def test_alpha_catches_an_inverted_copy():
    found = figures.alpha_figures({"alpha_xp": 1 + 0j, "alpha_xn": -1 + 0j})
    assert found["alpha_error_pct"] == pytest.approx(200)


# the script as signoff runs it

def run_script(folder, bench):
    return subprocess.run([sys.executable, SCRIPT, bench], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_script_prints_the_figures(tmp_path):
    write_data(tmp_path / "conveyor_alpha.data", [5e6], {"alpha_xp": [1.02 + 0j], "alpha_xn": [0.99 + 0j]})
    done = run_script(tmp_path, "alpha")
    print(done.stdout)
    assert done.returncode == 0
    assert "alpha_error_pct = 2\n" in done.stdout


def test_script_refuses_a_point_at_another_frequency(tmp_path):
    write_data(tmp_path / "conveyor_alpha.data", [1e6], {"alpha_xp": [1 + 0j], "alpha_xn": [1 + 0j]})
    done = run_script(tmp_path, "alpha")
    assert done.returncode == 1
    assert "alpha_error_pct" not in done.stdout


@pytest.mark.parametrize("bench", ["rx", "gain", "alpha"])
def test_script_fails_without_its_data(tmp_path, bench):
    done = run_script(tmp_path, bench)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert " = " not in done.stdout


def test_script_refuses_an_unknown_bench(tmp_path):
    assert run_script(tmp_path, "zout").returncode == 1


def test_script_needs_its_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT, "rx"], capture_output=True, text=True, env=environment)
    assert done.returncode == 2
