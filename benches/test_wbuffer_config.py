"""Tests of the W buffer's sign-off configuration"""

import pathlib
import re
import tomllib

import pytest

import wbuffer_loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "wbuffer.toml").read_text())
ROWS = {
    "gamma_min": ("gain.gamma_min", 0.95, None),
    "gamma_max": ("gain.gamma_max", None, 1.05),
    "lag_5mhz": ("gain.lag_5mhz_deg", None, 3),
    "zout": ("zout.zout_ohm", None, 80),
    "iq": ("dc.iq_ua", None, 540),
    "overshoot": ("step.overshoot_pct", None, 10),
    "phase_margin": ("loop.phase_margin_deg", 60, None),
    "startup": ("startup.startup_mv", None, 10),
    "offset": ("dc.offset_mv", -10, 10),
}


def benches():
    return {bench["name"]: bench for bench in CONFIG["bench"]}


def test_corners_are_the_sections():
    print("comparing the corners with the section's specification and the conveyor's")
    section = tomllib.loads((ROOT / "signoff" / "allpass.limits.toml").read_text())
    conveyor = tomllib.loads((ROOT / "signoff" / "conveyor.toml").read_text())
    assert CONFIG["corner"] == section["corner"] == conveyor["corner"]
    assert [corner["name"] for corner in CONFIG["corner"]] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_cell_is_the_schematic_alone():
    assert (CONFIG["kind"], CONFIG["kit"]) == ("analog", "ihp-sg13g2")
    assert CONFIG["cell"] == [{"name": "wbuffer", "layout": "", "schematic": "cells/wbuffer.spice"}]


def test_rows_have_their_figures_and_limits():
    rows = {row["name"]: row for row in CONFIG["spec"]}
    assert sorted(rows) == sorted(ROWS)
    for name, (figure, low, high) in ROWS.items():
        print(f"row {name}")
        row = rows[name]
        assert (row["figure"], row.get("min"), row.get("max"), row["cell"]) == (figure, low, high, "wbuffer")
        assert row.get("stretch", False) == (name == "offset")
        assert row["about"] and row["unit"]
    assert (rows["offset"]["samples"], rows["offset"]["statistic"]) == (30, "3sigma")


@pytest.mark.parametrize("name", sorted(ROWS))
def test_each_figure_is_printed_by_its_bench(name):
    bench_name, figure = ROWS[name][0].split(".")
    bench = benches()[bench_name]
    if "deck" in bench:
        deck = (ROOT / bench["deck"]).read_text()
        assert deck.startswith("* wbuffer_")
        assert "{vdd}" in deck and "{agnd}" in deck
        assert re.search(r"(?m)^x\w* vdd 0 zn\w* out\w* ibias\w* wbuffer$", deck)
        assert re.search(rf"(?m)^\s*(echo \"|meas \w+ ){figure}\b", deck), f"{figure} is printed by no line of {bench['deck']}"
    else:
        # the command prints what its figures function returns
        assert bench["command"] == "python3 benches/wbuffer_loop.py"
        frequencies = [10 ** (index / 10) for index in range(101)]
        ratios = [1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e7)) for f in frequencies]
        assert figure in wbuffer_loop.loop_figures(frequencies, {name: ratios for name in wbuffer_loop.LOOPS})


def test_pending_lists_only_the_layout_items():
    print("reading signoff/pending")
    lines = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.startswith("wbuffer:")]
    binding = [row["name"] for row in CONFIG["spec"] if not row.get("stretch")]
    assert sorted(line.split()[0] for line in lines) == sorted(f"wbuffer:spec:{name}" for name in binding)
    for line in lines:
        assert line.split(maxsplit=1)[1] == "the W buffer has no layout yet, so this row is held on its schematic alone"


def test_ci_signs_off_the_buffer_and_accepts_it_open():
    makefile = (ROOT / "Makefile").read_text()
    configs = re.search(r"(?m)^CONFIGS := (.*)$", makefile)[1].split()
    assert "wbuffer" in configs
    may_be_open = re.search(r'(?m)^may_be_open="(.*)"$', (ROOT / ".ci" / "run").read_text())[1].split()
    assert "wbuffer" in may_be_open
