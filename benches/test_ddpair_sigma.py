"""Tests of the DD pair offset sigma in closed form"""

import math
import pathlib

import pytest

import ddpair_sigma
import mirror_sigma

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MADE_UP = mirror_sigma.read_mismatch((CASES / "mirror" / "mismatch.lib").read_text())


def test_finds_both_halves_of_each_device():
    print("reading the halves of every device of ddpair_1x1")
    text = (CASES / "ddpair" / "ddpair_1x1.spice").read_text()
    for gate in ("G1P", "G1N", "G2P", "G2N", "G3P", "G3N"):
        halves = ddpair_sigma.device_halves(text, gate)
        assert len(halves) == 2 and all(half[1:] == (2.0, 0.5, 2) for half in halves)
    assert ddpair_sigma.device_halves(text, "G1P") != ddpair_sigma.device_halves(text, "G1N")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("G2P", "GXP"), "no sg13_hv_nmos with its gate on G2P"),
        (lambda text: text.replace("G2P S2 VSS sg13_hv_nmos w=2u", "G2P S2 VSS sg13_hv_nmos w=3u", 1), "differ in size"),
        (lambda text: text.replace("G2P S2 VSS sg13_hv_nmos w=2u l=0.5u ng=2", "G2P S2 VSS sg13_hv_nmos w=2u l=0.5u", 1), "no w, l and ng"),
    ],
)
def test_refuses_a_missing_or_uneven_device(change, message):
    print(f"a DD pair netlist where {message}")
    text = (CASES / "ddpair" / "ddpair_1x1.spice").read_text()
    with pytest.raises(mirror_sigma.HandError, match=message):
        ddpair_sigma.device_halves(change(text), "G2P")


def test_refers_the_device_current_sigma_to_the_input():
    print("offset sigma of two halves of W 2 um, L 0.5 um, 2 fingers at gm/Id 10 with the made-up parameters")
    halves = [("XA", 2.0, 0.5, 2), ("XB", 2.0, 0.5, 2)]

    # four fingers of 1 um by 0.5 um make one device
    threshold = 0.010 / math.sqrt(0.5) / 2
    current = math.sqrt((0.002 / math.sqrt(0.5)) ** 2 + 0.01 ** 2 + 0.004 ** 2) / 2
    wanted = math.sqrt(2) * math.sqrt(threshold ** 2 + (current / 10) ** 2) * 1000
    assert ddpair_sigma.offset_sigma_mv(MADE_UP, halves, 10.0) == pytest.approx(wanted, rel=1e-12)
    assert ddpair_sigma.offset_sigma_mv(MADE_UP, halves * 4, 10.0) == pytest.approx(wanted / 2, rel=1e-12)


def test_biases_each_half_at_ten_microamperes(tmp_path, monkeypatch):
    print("operating point of pair 1 and pair 3 of ddpair_1x1 at tt")
    monkeypatch.setenv("SIZING_RUNS", str(tmp_path))
    first, first_ua = ddpair_sigma.operating_point("ddpair_1x1", CASES / "ddpair" / "ddpair_1x1.spice", 1)
    third, third_ua = ddpair_sigma.operating_point("ddpair_1x1", CASES / "ddpair" / "ddpair_1x1.spice", 3)
    assert first_ua == pytest.approx(10.0, rel=1e-3) and third_ua == pytest.approx(10.0, rel=1e-3)
    assert first == pytest.approx(third, rel=1e-6) and 5.0 < first < 1 / (1.2 * 0.02585)
