"""Tests of the DD pair DC bench writer"""

import math
import pathlib
import re
import tomllib

import pytest

import gen_ddpair_dc
from sizing import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SMOOTH = 0.05
THRESHOLD = 0.5
OVERDRIVE = 5


def conductance(name, pair, gains):
    """Each device's large-signal conductance, so that half its tail is OVERDRIVE times its conductance and smoothing voltage; ngspice limits exp() in a B source, so OVERDRIVE stays small."""
    return gen_ddpair_dc.tail_ua(name) * 1e-6 / (2 * SMOOTH * OVERDRIVE) * gains[pair - 1]


def standin(name, gains, offsets):
    """Three pairs of soft-plus devices, each of its own conductance and input offset."""
    lines = [f".subckt {name} {' '.join(gen_ddpair_dc.PORTS)}"]
    for pair in gen_ddpair_dc.PAIRS:
        g0 = conductance(name, pair, gains)
        for side, drain, sign in (("P", "DP", 1), ("N", "DN", -1)):
            x = f"(v(G{pair}{side}) - v(S{pair}) - {THRESHOLD} + {sign * offsets[pair - 1] / 2!r})"
            lines.append(f"b{pair}{side.lower()} {drain} S{pair} i={g0!r}*{SMOOTH}*ln(1 + exp({x}/{SMOOTH}))")
        lines.append(f"rleak{pair} S{pair} VSS 1e9")
    lines.append(f".ends {name}")
    return lines


def expected_gm(name, pair, gains):
    """gm of a soft-plus pair at half its tail each: the logistic slope where the current is half the tail."""
    g0 = conductance(name, pair, gains)
    half = gen_ddpair_dc.tail_ua(name) * 1e-6 / 2
    return g0 * (1 - math.exp(-half / (g0 * SMOOTH)))


def run_with_standins(deck, cells):
    text = gen_ddpair_dc.deck_text(deck).replace("{vdd}", "3.3").replace("{vdd - 0.8}", "2.5").splitlines()
    body = [line for name, (gains, offsets) in cells.items() for line in standin(name, gains, offsets)]
    output = spice.run("\n".join(text[:-1] + body + [".end"]), name=f"{deck}-standin")
    return [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, output.splitlines()) if match]


def test_reads_tile_names():
    print("reading DD pair tile names")
    assert gen_ddpair_dc.parse("ddpair_3x2") == (3, 2)
    assert gen_ddpair_dc.tail_ua("ddpair_3x2") == 240.0


@pytest.mark.parametrize("name", ["ddpair", "ddpair_0x2", "dd_pair_1x1", "ddpair_1x1_ring", "ddpair_2y2", ""])
def test_refuses_garbled_names(name):
    with pytest.raises(ValueError):
        gen_ddpair_dc.parse(name)


def test_reads_the_spread_of_every_tile_in_order():
    print("simulating the ddpair_dc deck on stand-ins of known transconductance")
    cells = {}
    for index, name in enumerate(gen_ddpair_dc.TILES):
        step = 0.001 * (index + 1)
        gains = [(1.0, 1 + step, 1 - step), (1 - step, 1.0, 1 + 2 * step), (1 + step, 1 - step, 1.0)][index % 3]
        cells[name] = (gains, (0.0, 0.0, 0.0))
    figures = run_with_standins("ddpair_dc", cells)
    assert [name for name, _ in figures] == ["gm_spread_pct"] * len(cells)
    for (_, value), (name, (gains, _)) in zip(figures, cells.items()):
        gms = [expected_gm(name, pair, gains) for pair in gen_ddpair_dc.PAIRS]
        assert value == pytest.approx(100 * (max(gms) - min(gms)) / (sum(gms) / 3), rel=1e-3), name


def test_reads_each_pair_offset_with_its_sign():
    print("simulating the ddpair_mc deck on stand-ins of known offset")
    cells = {"ddpair_1x1": ((1.0, 1.1, 0.9), (2e-3, -1e-3, 0.5e-3)), "ddpair_4x4": ((1.0, 1.0, 1.0), (-3e-3, 0.25e-3, 4e-3))}
    figures = dict(run_with_standins("ddpair_mc", cells))
    wanted = {f"{name}_offset{pair}_mv": 1000 * offsets[pair - 1] for name, (_, offsets) in cells.items() for pair in gen_ddpair_dc.PAIRS}
    assert figures.keys() == wanted.keys()
    for key, value in wanted.items():
        assert figures[key] == pytest.approx(value, rel=1e-3), key


def test_drives_one_pair_of_each_copy():
    print("checking which pair each copy drives and feeds")
    for pair in gen_ddpair_dc.PAIRS:
        lines = gen_ddpair_dc.instance_lines("ddpair_2x1", pair)
        tile = lines[-2].split()
        assert tile[0] == f"x_ddpair_2x1_{pair}" and tile[-1] == "ddpair_2x1" and len(tile) == 2 + len(gen_ddpair_dc.PORTS)
        ports = dict(zip(gen_ddpair_dc.PORTS, tile[1:-1]))
        driven = [port for port in gen_ddpair_dc.PORTS[:6] if ports[port] != "cm"]
        assert driven == [f"G{pair}P", f"G{pair}N"] and ports["VSS"] == "0"
        fed = [line for line in lines if line.startswith("i_") and not line.endswith(" 0u")]
        assert fed == [f"i_ddpair_2x1_{pair}_{pair} s{pair}_ddpair_2x1_{pair} 0 80u"]


@pytest.mark.parametrize("deck", sorted(gen_ddpair_dc.DECKS))
def test_committed_deck_is_current(deck):
    committed = (ROOT / "benches" / f"{deck}.sp").read_text()
    assert committed == gen_ddpair_dc.deck_text(deck)


def test_configuration_runs_both_decks_on_the_ddpair_cells():
    print("comparing signoff/tiles.toml with the writer")
    config = tomllib.loads((ROOT / "signoff" / "tiles.toml").read_text())
    cells = [cell["name"] for cell in config["cell"] if gen_ddpair_dc.NAME.match(cell["name"])]
    assert cells == gen_ddpair_dc.TILES
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks["ddpair_dc"] == "benches/ddpair_dc.sp" and decks["ddpair_mc"] == "benches/ddpair_mc.sp"
    rows = [row for row in config["spec"] if row["figure"].startswith("ddpair_")]
    nominal = [row for row in rows if row["figure"] == "ddpair_dc.gm_spread_pct"]
    assert len(nominal) == 1 and nominal[0]["max"] == 1.0 and "stretch" not in nominal[0] and "samples" not in nominal[0]
    stretch = sorted(row["figure"] for row in rows if row.get("stretch") and row["samples"] == 30)
    assert stretch == sorted(f"ddpair_mc.{tile}_offset{pair}_mv" for tile in gen_ddpair_dc.MISMATCH_TILES for pair in gen_ddpair_dc.PAIRS)
