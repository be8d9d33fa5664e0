"""Tests of the extracted capacitance measurement"""

import math
import pathlib

import pytest

import extracted_c

CASES = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases" / "pole_core"
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "cells" / "pole_core.spice"

# cap_cmim terms as the kit's model files state them: cap_carea of cap_typ, cap_bcs and cap_wcs, CJSW of cmim_core
CAP_CAREA = 1.5e-15
CAP_CAREA_BCS = 0.9 * 1.5e-15
CAP_CAREA_WCS = 1.1 * 1.5e-15
CJSW = 40e-18
TC1, TC2 = 3.6e-6, 2e-9

# the committed array, 4 x 4 units of 20.36 um, for 10 pF
SIZES = {"c_pf": 10.0, "unit_um": 20.36, "rows": 4, "columns": 4}
ARRAY_F = 16 * (CAP_CAREA * 20.36**2 + CJSW * 4 * 20.36)


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_c, "RUNS", tmp_path / "runs")


def square_side(total_f, count=16):
    """The side in um of count square units that hold total_f at cap_typ, from the kit's terms above."""
    share = total_f / count
    return (-4 * CJSW + math.sqrt((4 * CJSW) ** 2 + 4 * CAP_CAREA * share)) / (2 * CAP_CAREA)


def array_netlist(folder, side_um, count=16, name="array.spice"):
    lines = [".subckt pole_core IN ZN XP XN VC VSS", "XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2"]
    lines += [f"XC{i + 1} ZN IN cap_cmim w={side_um:.6f}u l={side_um:.6f}u" for i in range(count)]
    lines.append(".ends pole_core")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# kit terms and the hand calculation

def test_terms_are_read_by_name_from_the_kit():
    print("extracted C: cap_carea at three corners and CJSW from the kit's files")
    assert extracted_c.terms("typ") == {"cap_carea": CAP_CAREA, "CJSW": CJSW}
    assert extracted_c.terms("bcs")["cap_carea"] == pytest.approx(CAP_CAREA_BCS, rel=1e-12, abs=0)
    assert extracted_c.terms("wcs")["cap_carea"] == pytest.approx(CAP_CAREA_WCS, rel=1e-12, abs=0)
    with pytest.raises(extracted_c.ExtractedError, match="no section cap_nokit"):
        extracted_c.terms("nokit")


def test_terms_from_missing_or_garbled_files(tmp_path):
    print("extracted C: the kit's capacitor files missing, garbled or without the named terms")
    with pytest.raises(extracted_c.ExtractedError, match="cannot read"):
        extracted_c.terms("typ", tmp_path)
    good_model = ".model cmim_core C (TC1=3.6E-6 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
    cases = [
        (".LIB cap_typ\n.param cap_carea = 1.5E-15x\n.ENDL cap_typ\n", good_model, "evaluate"),
        (".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n", good_model, "sets no cap_carea"),
        (".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n",
         ".model cmim_core C (CJ=1.5E-15 CJSW=40E-18)\n", "CJ from cap_carea"),
        (".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n",
         ".model cmim_core C (CJ=cap_carea CJSW=cap_cperim)\n", "numeric CJSW"),
        (".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n", "* no model\n", "no model cmim_core"),
    ]
    for corner_text, model_text, message in cases:
        (tmp_path / "cornerCAP.lib").write_text(corner_text)
        (tmp_path / "capacitors_mod.lib").write_text(model_text)
        with pytest.raises(extracted_c.ExtractedError, match=message):
            extracted_c.terms("typ", tmp_path)


def test_hand_calculation_against_one_unit_of_known_size():
    print("extracted C: one cap_cmim of 10 um by 30 um, in closed form, by the code and simulated at tt and ss hot")
    by_hand = CAP_CAREA * 10 * 30 + CJSW * 2 * (10 + 30)
    assert by_hand == pytest.approx(453.2e-15, rel=1e-12, abs=0)
    assert extracted_c.unit_capacitance(10, 30, extracted_c.terms("typ")) == pytest.approx(by_hand, rel=1e-12, abs=0)
    simulated = extracted_c.measure(CASES / "single_unit.spice", "tt")
    print(f"one unit: {simulated * 1e15:.4f} fF simulated against {by_hand * 1e15:.4f} fF in closed form")
    assert simulated == pytest.approx(by_hand, rel=1e-4, abs=0)

    # cap_wcs and the temperature terms apply at ss hot, 125 C
    hot = (CAP_CAREA_WCS * 10 * 30 + CJSW * 2 * (10 + 30)) * (1 + TC1 * 98 + TC2 * 98**2)
    assert extracted_c.measure(CASES / "single_unit.spice", "ss_hot") == pytest.approx(hot, rel=1e-4, abs=0)


def test_array_hand_calculation():
    print("extracted C: the 4 x 4 array of 20.36 um units in closed form")
    assert extracted_c.hand_capacitance(SIZES, extracted_c.terms("typ")) == pytest.approx(ARRAY_F, rel=1e-12, abs=0)
    assert ARRAY_F == pytest.approx(10.000832e-12, rel=1e-9, abs=0)


# agreement limits

def test_agreement_just_inside_and_just_past_two_percent():
    print("extracted C: 1.99 % and 2.01 % from each reference, above and below")
    named = {"cap_carea": CAP_CAREA, "CJSW": CJSW}
    for sign in (1, -1):
        inside = extracted_c.judge(10e-12 * (1 + sign * 0.0199), SIZES, named)
        assert inside.within, inside
        past = extracted_c.judge(ARRAY_F * (1 + sign * 0.0201), SIZES, named)
        assert not past.within, past


def test_agreement_needs_both_references():
    print("extracted C: within 2 % of one reference and past it from the other, in both orders")
    named = {"cap_carea": CAP_CAREA, "CJSW": CJSW}

    # sizes file 10.3 pF: C within 2 % of it but 2.5 % above the hand figure
    moved = dict(SIZES, c_pf=10.3)
    result = extracted_c.judge(ARRAY_F * 1.025, moved, named)
    assert abs(result.sizes_error_pct) < 2 and result.hand_error_pct > 2 and not result.within

    # hand figure from 20.6 um units: C within 2 % of it but 2.5 % above the sizes file
    wider = dict(SIZES, unit_um=20.6)
    result = extracted_c.judge(10e-12 * 1.025, wider, named)
    assert result.sizes_error_pct > 2 and abs(result.hand_error_pct) < 2 and not result.within
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(extracted_c.ExtractedError):
            extracted_c.judge(bad, SIZES, named)


def test_simulated_array_just_inside_and_just_past(tmp_path, capsys):
    print("extracted C: simulated arrays 1.95 % and 2.05 % from both references, above and below")
    cases = ((10e-12 * 1.0195, 0), (10e-12 * 0.9805 * ARRAY_F / 10e-12, 0),
             (ARRAY_F * 1.0205, 1), (10e-12 * 0.9795, 1))
    for total, status in cases:
        path = array_netlist(tmp_path, square_side(total), name=f"array_{total * 1e15:.0f}.spice")
        assert extracted_c.main([str(path)]) == status
        lines = capsys.readouterr().out.splitlines()
        figure = float(next(line for line in lines if line.startswith("c_pf = ")).split("=")[1])
        print(f"{total * 1e12:.5f} pF in closed form, {figure:.5f} pF simulated, exit {status}")
        assert figure == pytest.approx(total * 1e12, rel=1e-5, abs=0)


# netlists that must pass

def test_schematic_passes_at_tt(capsys):
    print("extracted C: the generated schematic at tt")
    assert extracted_c.main([str(SCHEMATIC)]) == 0
    out = capsys.readouterr().out
    assert "c_pf = 10.0008" in out
    assert "extracted_c: PASS" in out


def test_extracted_form_counts_only_the_coupling_between_in_and_zn():
    print("extracted C: a netlist of Magic's form with wiring capacitance to IN, ZN and VSS")
    c_f = extracted_c.measure(CASES / "extracted_form.spice", "tt")
    assert c_f == pytest.approx(ARRAY_F + 50e-15, rel=1e-5, abs=0)


def test_corners_scale_the_area_term():
    print("extracted C: the schematic at ff cold (cap_bcs) and ss hot (cap_wcs)")
    area = 16 * 20.36**2
    perimeter = 16 * 4 * 20.36 * CJSW
    cold = (CAP_CAREA_BCS * area + perimeter) * (1 + TC1 * -67 + TC2 * 67**2)
    hot = (CAP_CAREA_WCS * area + perimeter) * (1 + TC1 * 98 + TC2 * 98**2)
    assert extracted_c.measure(SCHEMATIC, "ff_cold") == pytest.approx(cold, rel=1e-4, abs=0)
    assert extracted_c.measure(SCHEMATIC, "ss_hot") == pytest.approx(hot, rel=1e-4, abs=0)


# netlists that must fail

def test_one_capacitor_missing_fails(capsys):
    print("extracted C: fifteen units of sixteen")
    assert extracted_c.main([str(CASES / "one_missing.spice")]) == 1
    out = capsys.readouterr().out
    assert "error_sizes_pct = -6.2" in out
    assert "extracted_c: FAIL" in out


def test_garbled_netlists_fail(tmp_path, capsys):
    print("extracted C: a truncated parameter, junk lines, a missing .ends and an unknown model")
    assert extracted_c.main([str(CASES / "garbled.spice")]) == 1
    assert "unreadable parameter 'l='" in capsys.readouterr().out
    good = SCHEMATIC.read_text()
    cases = {
        "junk": (good.replace("XC3 ZN IN", "ZZ3 ZN IN"), "no element"),
        "outside": (good + "XC17 ZN IN cap_cmim w=20.36u l=20.36u\n", "outside every subcircuit"),
        "open": (good.replace(".ends pole_core", ""), "has no .ends"),
        "short": (good.replace("XC4 ZN IN cap_cmim w=20.36u l=20.36u", "XC4 ZN"), "no nodes and model"),
        "binary": ("\x00\x01\x02 pole_core\n", "no element|outside"),
        "nested": (good.replace("XC5 ZN IN", ".subckt inner A\nXC5 ZN IN"), "inside"),
    }
    for label, (text, message) in cases.items():
        path = tmp_path / f"{label}.spice"
        path.write_text(text)
        with pytest.raises(extracted_c.ExtractedError, match=message):
            extracted_c.read_netlist(path)

    # a line that reads well but names no kit model fails in ngspice
    path = tmp_path / "model.spice"
    path.write_text(good.replace("XC6 ZN IN cap_cmim", "XC6 ZN IN cap_cmimx"))
    with pytest.raises(extracted_c.ExtractedError, match="deck failed"):
        extracted_c.measure(path, "tt")


def test_missing_file_and_cell_fail(tmp_path, capsys):
    print("extracted C: no file, an empty file and a netlist of another cell")
    assert extracted_c.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist at" in capsys.readouterr().out
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(extracted_c.ExtractedError, match="no subcircuit pole_core"):
        extracted_c.read_netlist(empty)
    with pytest.raises(extracted_c.ExtractedError, match="no subcircuit pole_core"):
        extracted_c.read_netlist(SCHEMATIC.parent / "tuning_resistor.spice")


def test_absent_in_or_zn_pin_fails(capsys):
    print("extracted C: a netlist without the pin IN and one without ZN")
    for name, pin in (("no_in.spice", "IN"), ("no_zn.spice", "ZN")):
        assert extracted_c.main([str(CASES / name)]) == 1
        assert f"has no pin {pin}" in capsys.readouterr().out


def test_unknown_pin_and_repeated_pin_fail(tmp_path):
    print("extracted C: a pin beyond the pole core's and a pin named twice")
    good = SCHEMATIC.read_text()
    for text, message in ((good.replace("VC VSS\n", "VC VSS AGND\n", 1), "beyond"),
                          (good.replace("VC VSS\n", "VC ZN\n", 1), "twice")):
        path = tmp_path / "pins.spice"
        path.write_text(text)
        with pytest.raises(extracted_c.ExtractedError, match=message):
            extracted_c.read_netlist(path)


def test_no_capacitance_and_unknown_corner_fail(tmp_path):
    print("extracted C: a pole core with no capacitor, and the corner nokit")
    path = tmp_path / "none.spice"
    path.write_text(".subckt pole_core IN ZN XP XN VC VSS\nXRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2\n"
                    ".ends pole_core\n")
    with pytest.raises(extracted_c.ExtractedError, match="C = "):
        extracted_c.measure(path, "tt")
    with pytest.raises(extracted_c.ExtractedError, match="no corner nokit"):
        extracted_c.measure(SCHEMATIC, "nokit")


def test_sizes_file_missing_or_garbled(tmp_path, capsys):
    print("extracted C: a missing sizes file, one without unit_um and one with rows as text")
    assert extracted_c.read_sizes()["rows"] == 4
    with pytest.raises(extracted_c.ExtractedError, match="cannot read"):
        extracted_c.read_sizes(tmp_path / "none.toml")
    for text, key in (('[capacitor]\nc_pf = 10.0\nrows = 4\ncolumns = 4\n', "unit_um"),
                      ('[capacitor]\nc_pf = 10.0\nunit_um = 20.36\nrows = "4"\ncolumns = 4\n', "rows")):
        path = tmp_path / "sizes.toml"
        path.write_text(text)
        with pytest.raises(extracted_c.ExtractedError, match=key):
            extracted_c.read_sizes(path)
    assert extracted_c.main([str(SCHEMATIC), "--sizes", str(tmp_path / "none.toml")]) == 1
    assert "FAIL" in capsys.readouterr().out
