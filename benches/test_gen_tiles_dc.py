"""Tests of the tile DC bench writer"""

import pathlib
import tomllib

import pytest

import gen_tiles_dc

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_reads_sizes_from_names():
    print("reading cell names")
    assert gen_tiles_dc.parse("nmos_2x3") == ("nmos", 2, 3, {"w": "2", "l": "0.5", "nf": "2"})
    assert gen_tiles_dc.parse("pmos_1x1_w0p3_l0p4_nf1") == ("pmos", 1, 1, {"w": "0.3", "l": "0.4", "nf": "1"})


def test_reads_ring_tiles_as_their_plain_tiles():
    print("reading ring tile names")
    assert gen_tiles_dc.parse("nmos_2x3_ring") == gen_tiles_dc.parse("nmos_2x3")
    assert gen_tiles_dc.parse("pmos_1x1_w0p3_l0p4_nf1_ring") == gen_tiles_dc.parse("pmos_1x1_w0p3_l0p4_nf1")
    assert len(gen_tiles_dc.RING_TILES) == 32 and gen_tiles_dc.RING_TILES[-1] == "pmos_4x4_ring"


@pytest.mark.parametrize(
    "name",
    ["nmos", "nmos_2y3", "bjt_1x1", "nmos_1x1_q3", "nmos_1x1_w", "", "nmos_1x1_rings", "nmos_1x1_ring_w2", "nmos_1x1_ring_ring"],
)
def test_refuses_garbled_names(name):
    with pytest.raises(ValueError):
        gen_tiles_dc.parse(name)


def test_probes_every_unit_against_its_own_size():
    print("writing the sizes deck")
    text = gen_tiles_dc.deck_text("sizes", gen_tiles_dc.SIZED)
    units = sum(rows * columns for _, rows, columns, _ in map(gen_tiles_dc.parse, gen_tiles_dc.SIZED))
    assert text.count('echo "unit_error_pct') == units
    assert "xref" in text and text.startswith("* sizes_dc")
    for line in text.splitlines():
        if line.startswith("let e = "):
            reference = line.split("i(v")[-1].split(")")[0]
            assert f"x{reference} " in text


@pytest.mark.parametrize("set_name", ["tiles", "sizes"])
def test_configuration_lists_the_same_cells(set_name):
    print(f"comparing signoff/{set_name}.toml with the writer")
    config = tomllib.loads((ROOT / "signoff" / f"{set_name}.toml").read_text())
    assert config["library"]["cells"] == gen_tiles_dc.SETS[set_name]


@pytest.mark.parametrize("set_name", ["tiles", "sizes"])
def test_committed_deck_is_current(set_name):
    committed = (ROOT / "benches" / f"{set_name}_dc.sp").read_text()
    assert committed == gen_tiles_dc.deck_text(set_name, gen_tiles_dc.SETS[set_name])
