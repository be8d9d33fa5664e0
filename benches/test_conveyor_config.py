"""Tests of the conveyor's sign-off configuration"""

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "conveyor.toml").read_text())
ROWS = {
    "rx_6mhz": ("rx.rx_6mhz", None, 50),
    "rx_18mhz": ("rx.rx_18mhz", None, 200),
    "gain_dc": ("gain.gain_error_pct", None, 1),
    "lag_18mhz": ("gain.lag_18mhz_deg", None, 20),
    "phase_margin": ("loop.phase_margin_deg", 45, None),
    "alpha": ("alpha.alpha_error_pct", None, 3),
    "offset_x": ("dc.offset_x_mv", None, 5),
    "current": ("dc.current_ua", None, 650),
    "offset_x_mc": ("dc.offset_x_signed_mv", -5, 5),
}


def benches():
    return {bench["name"]: bench for bench in CONFIG["bench"]}


def test_corners_are_the_sections():
    print("comparing the corners with the section's specification")
    section = tomllib.loads((ROOT / "signoff" / "allpass.limits.toml").read_text())
    assert CONFIG["corner"] == section["corner"]


def test_rows_have_their_figures_and_limits():
    rows = {row["name"]: row for row in CONFIG["spec"]}
    assert sorted(rows) == sorted(ROWS)
    for name, (figure, low, high) in ROWS.items():
        print(f"row {name}")
        row = rows[name]
        assert (row["figure"], row.get("min"), row.get("max"), row["cell"]) == (figure, low, high, "conveyor")
        assert row.get("stretch", False) == (name == "offset_x_mc")
    assert (rows["offset_x_mc"]["samples"], rows["offset_x_mc"]["statistic"]) == (30, "3sigma")


@pytest.mark.parametrize("name", sorted(ROWS))
def test_each_figure_is_printed_by_its_bench(name):
    bench_name, figure = ROWS[name][0].split(".")
    bench = benches()[bench_name]
    source = ""
    if "deck" in bench:
        deck = (ROOT / bench["deck"]).read_text()
        assert deck.startswith("* conveyor_")
        assert "{vdd}" in deck and "{agnd}" in deck
        source += deck
    for key in ("post", "command"):
        if key in bench:
            script = next(word for word in bench[key].split() if word.endswith(".py"))
            source += (ROOT / script).read_text()
    assert re.search(rf"\b{figure}\b", source), f"{figure} is printed by no part of bench {bench_name}"


def test_pending_lists_only_the_layout_items():
    print("reading signoff/pending")
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.startswith("conveyor:")]
    binding = [row["name"] for row in CONFIG["spec"] if not row.get("stretch")]
    assert sorted(keys) == sorted(f"conveyor:spec:{name}" for name in binding)
