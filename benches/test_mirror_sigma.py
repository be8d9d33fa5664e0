"""Tests of the mirror ratio-error sigma in closed form"""

import math
import pathlib

import pytest

import mirror_sigma

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mirror"
MADE_UP = {
    "nmos": {"delvto": 0.010, "factuo": 0.002, "dw": 4e-9, "dl": 5e-9},
    "pmos": {"delvto": 0.020, "factuo": 0.001, "dw": 1e-9, "dl": 2e-9},
}


def test_reads_the_made_up_parameters():
    print("reading the made-up mismatch file")
    assert mirror_sigma.read_mismatch((CASES / "mismatch.lib").read_text()) == MADE_UP


def test_reads_the_kit_parameters():
    print("reading the kit's mismatch file")
    kit = mirror_sigma.read_mismatch(mirror_sigma.MISMATCH.read_text())
    assert kit["nmos"] == {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9}
    assert kit["pmos"] == {"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace(".param sg13g2_hv_pmos_dl_mm      = 2e-9\n", ""), "dl for sg13_hv_pmos"),
        (lambda text: text.replace("0.010", "0.0x0"), "unreadable"),
        (lambda text: "", "no delvto"),
    ],
)
def test_refuses_a_missing_or_garbled_parameter(change, message):
    print(f"a mismatch file with {message}")
    with pytest.raises(mirror_sigma.HandError, match=message):
        mirror_sigma.read_mismatch(change((CASES / "mismatch.lib").read_text()))


def test_sums_the_finger_terms_of_a_unit():
    print("unit sigma of W 2 um, L 0.5 um, 2 fingers, gm/Id 10 with the made-up NMOS parameters")
    total, terms = mirror_sigma.unit_sigma_pct("nmos", MADE_UP, 2.0, 0.5, 2, 10.0)

    # each finger is 1 um by 0.5 um, and two fingers average
    assert terms["threshold"] == pytest.approx(100 * 10 * 0.010 / math.sqrt(0.5) / math.sqrt(2), rel=1e-12)
    assert terms["threshold"] == pytest.approx(10.0, rel=1e-12)
    assert terms["mobility"] == pytest.approx(0.2, rel=1e-12)
    assert terms["length"] == pytest.approx(100 * 0.01 / math.sqrt(2), rel=1e-12)
    assert terms["width"] == pytest.approx(100 * 0.004 / math.sqrt(2), rel=1e-12)
    assert total == pytest.approx(math.sqrt(100 + 0.04 + 0.5 + 0.08), rel=1e-12)


def test_takes_each_device_own_parameters():
    print("unit sigma of the made-up PMOS against the NMOS")
    nmos, _ = mirror_sigma.unit_sigma_pct("nmos", MADE_UP, 4.0, 1.0, 1, 5.0)
    pmos, _ = mirror_sigma.unit_sigma_pct("pmos", MADE_UP, 4.0, 1.0, 1, 5.0)
    assert nmos == pytest.approx(math.sqrt(2.5 ** 2 + 0.1 ** 2 + 0.5 ** 2 + 0.1 ** 2), rel=1e-12)
    assert pmos == pytest.approx(math.sqrt(5.0 ** 2 + 0.05 ** 2 + 0.2 ** 2 + 0.025 ** 2), rel=1e-12)


def test_combines_reference_and_copy():
    print("ratio sigma of a 1:2 mirror of 1 and 16 reference units")
    assert mirror_sigma.ratio_sigma_pct(2.0, 1, 2) == pytest.approx(2.0 * math.sqrt(1.5), rel=1e-12)
    assert mirror_sigma.ratio_sigma_pct(2.0, 16, 2) == pytest.approx(2.0 * math.sqrt(1.5 / 16), rel=1e-12)
    assert mirror_sigma.ratio_sigma_pct(2.0, 3, 1) == pytest.approx(2.0 * math.sqrt(2 / 3), rel=1e-12)


@pytest.mark.parametrize("args", [("nmos", MADE_UP, 2.0, 0.5, 0, 10.0), ("nmos", MADE_UP, 2.0, 0.0, 2, 10.0), ("nmos", MADE_UP, 2.0, 0.5, 2, 0.0)])
def test_refuses_a_unit_without_size(args):
    with pytest.raises(mirror_sigma.HandError):
        mirror_sigma.unit_sigma_pct(*args)


def test_finds_the_reference_unit_after_a_copy():
    print("reading the reference unit of nmirror_1x1")
    text = (CASES / "nmirror_1x1.spice").read_text()
    assert text.index("N1_0_1 IREF") < text.index("NR_0_0 IREF")
    assert mirror_sigma.reference_unit(text) == ("XU0_1", 2.0, 0.5, 2)


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("NR_", "NQ_"),
        lambda text: text.replace("XU0_1 NR_0_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2", "XU0_1 NR_0_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u"),
        lambda text: "",
    ],
)
def test_refuses_a_netlist_without_a_readable_reference(change):
    print("a mirror netlist without its reference unit")
    text = (CASES / "pmirror_1x2.spice").read_text()
    assert "XU0_1 NR_0_0 IREF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2" in text
    with pytest.raises(mirror_sigma.HandError):
        mirror_sigma.reference_unit(change(text))


def test_biases_the_reference_at_its_unit_current(tmp_path, monkeypatch):
    print("operating point of nmirror_1x1 and pmirror_1x2 at tt")
    monkeypatch.setenv("SIZING_RUNS", str(tmp_path))
    nmos, nmos_ua = mirror_sigma.operating_point("nmirror_1x1", CASES / "nmirror_1x1.spice")
    pmos, pmos_ua = mirror_sigma.operating_point("pmirror_1x2", CASES / "pmirror_1x2.spice")
    assert nmos_ua == pytest.approx(10.0, rel=1e-3) and pmos_ua == pytest.approx(10.0, rel=1e-3)

    # between weak inversion's 1/(n Ut) and strong inversion's, and the PMOS deeper in
    assert 5.0 < nmos < 1 / (1.2 * 0.02585) and 2.0 < pmos < nmos
