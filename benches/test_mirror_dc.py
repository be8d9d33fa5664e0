"""Tests of the mirror DC bench writer"""

import pathlib
import re
import tomllib

import pytest

import gen_mirror_dc
from sizing import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def standin(name, error_pct):
    """A tile that copies 2 (1 + error) times its reference current, with V(IREF) set by a resistor and an
    output resistance to IREF that carries current only when OUT is away from V(IREF)."""
    kind, _, _ = gen_mirror_dc.parse(name)
    gain = gen_mirror_dc.RATIO * (1 + error_pct / 100)
    if kind == "nmirror":
        body = ["vsense IREF diode 0", "rdiode diode VSS 50k", f"fout OUT1 VSS vsense {gain!r}", "rcasc VCASC VSS 1meg", "rout OUT1 IREF 20k"]
        rail = "VSS"
    else:
        body = ["vsense VDD diode 0", "rdiode diode IREF 50k", f"fout VDD OUT1 vsense {gain!r}", "rcasc VCASC VDD 1meg", "rout OUT1 IREF 20k"]
        rail = "VDD"
    return [f".subckt {name} IREF OUT1 VCASC {rail}", *body, f".ends {name}"]


def run_with_standins(deck, errors):
    text = gen_mirror_dc.deck_text(deck).replace("{vdd}", "3.3").splitlines()
    cells = [line for name, error in errors.items() for line in standin(name, error)]
    output = spice.run("\n".join(text[:-1] + cells + [".end"]), name=f"{deck}-standin")
    return [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, output.splitlines()) if match]


def test_reads_mirror_tile_names():
    print("reading mirror tile names")
    assert gen_mirror_dc.parse("nmirror_2x3") == ("nmirror", 2, 3)
    assert gen_mirror_dc.parse("pmirror_4x1") == ("pmirror", 4, 1)
    assert gen_mirror_dc.reference_ua("pmirror_4x4") == 160.0


@pytest.mark.parametrize("name", ["nmirror", "nmirror_0x1", "mirror_1x1", "nmirror_1x1_ring", "pmirror_1y1", ""])
def test_refuses_garbled_names(name):
    with pytest.raises(ValueError):
        gen_mirror_dc.parse(name)


def test_reads_every_tile_in_order_with_its_sense():
    print("simulating the mirror_dc deck on stand-ins of known ratio error")
    errors = {name: (index + 1) * 0.05 * (-1) ** index for index, name in enumerate(gen_mirror_dc.TILES)}
    figures = run_with_standins("mirror_dc", errors)
    assert [name for name, _ in figures] == ["ratio_error_pct"] * len(errors)
    for (_, value), (tile, wanted) in zip(figures, errors.items()):
        assert value == pytest.approx(wanted, abs=1e-6), tile


def test_names_each_mismatch_figure_after_its_tile():
    print("simulating the mirror_mc deck on stand-ins of known ratio error")
    errors = {"nmirror_1x1": 0.3, "nmirror_4x4": -0.7, "pmirror_1x1": 0.6, "pmirror_4x4": -0.2}
    figures = dict(run_with_standins("mirror_mc", errors))
    assert figures == pytest.approx({f"{tile}_error_pct": value for tile, value in errors.items()}, abs=1e-6)


def test_holds_the_output_at_the_reference_drain():
    print("checking the held output of each tile")
    for name in gen_mirror_dc.TILES:
        lines = gen_mirror_dc.tile_lines(name)
        assert f"e_{name} hold_{name} 0 iref_{name} 0 1" in lines
        assert lines[-2] == f"x_{name} iref_{name} out_{name} vcasc_{name} {'0' if name[0] == 'n' else 'vdd'} {name}"


def test_configuration_runs_both_decks_on_the_mirror_cells():
    print("comparing signoff/tiles.toml with the writer")
    config = tomllib.loads((ROOT / "signoff" / "tiles.toml").read_text())
    cells = [cell["name"] for cell in config["cell"] if gen_mirror_dc.NAME.match(cell["name"])]
    assert cells == gen_mirror_dc.TILES
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks["mirror_dc"] == "benches/mirror_dc.sp" and decks["mirror_mc"] == "benches/mirror_mc.sp"
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["T2"]["figure"] == "mirror_dc.ratio_error_pct" and (rows["T2"]["min"], rows["T2"]["max"]) == (-0.5, 0.5)
    assert "stretch" not in rows["T2"] and "samples" not in rows["T2"]
    stretch = [row for row in rows.values() if row["figure"].startswith("mirror_mc.")]
    assert sorted(row["figure"] for row in stretch) == sorted(f"mirror_mc.{tile}_error_pct" for tile in gen_mirror_dc.MISMATCH_TILES)
    assert all(row["samples"] == 30 and row["stretch"] for row in stretch)


@pytest.mark.parametrize("deck", sorted(gen_mirror_dc.DECKS))
def test_committed_deck_is_current(deck):
    committed = (ROOT / "benches" / f"{deck}.sp").read_text()
    assert committed == gen_mirror_dc.deck_text(deck)
