"""Tests of the conveyor's sizing"""

import dataclasses
import math
import re
import string
import tomllib

import pytest
from test_design import synthetic_design
from test_writer import RUN, synthetic_results

import sizing.__main__ as command
from sizing import conveyor, corners, spice, writer

KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"}
OWN_CELLS = {"conveyor_bias", "conveyor_loop"}


def point(**changes):
    values = dict(gm_per_a=15.0, gds_per_a=0.2, gate_f_per_um=2e-15, drain_f_per_um=1e-15, source_f_per_um=2e-15,
                  overlap_f_per_um=0.3e-15, vgs=0.8, vds=0.5, ratio=1.0)
    values.update(changes)
    return conveyor.Point(**values)


def synthetic_points(scale=1.0):
    """Device data of every group; scale multiplies the input device's gm."""
    points = {name: point() for name in conveyor.GROUPS}
    points["input"] = point(gm_per_a=20.0 * scale, gate_f_per_um=1e-15)
    points["outn_cascode"] = point(drain_f_per_um=0.3e-15)
    points["outp_cascode"] = point(drain_f_per_um=0.3e-15)
    points["sink"] = point(ratio=1.032)
    points["fold"] = point(ratio=0.95)
    points["outn"] = point(gm_per_a=10.0, ratio=0.84)
    points["outp"] = point(gm_per_a=7.0, ratio=0.85)
    return points


RPPD = (70.0, 260.0)


@pytest.fixture(scope="module")
def sized():
    return conveyor.assemble({"tt": synthetic_points(), "ss_hot": synthetic_points(0.8)}, RPPD, 43.41)


def test_gm1_hand_calculation():
    print("conveyor: gm = 20/V x 20 uA = 400 uS, Gm1 = 1/(2500 + 1050) ohm = 281.69 uS")
    gm, gm1 = conveyor.input_gm1(synthetic_points(), 2100.0)
    assert gm == pytest.approx(400e-6)
    assert gm1 == pytest.approx(1 / 3550.0)


def test_stage_hand_calculation():
    print("conveyor: R_x, DC gain error, lag and the Cc window of a made-up stage")
    stage = conveyor.Stage(gm_input=400e-6, gm1=250e-6, gate_p_f=80e-15, gate_n_f=40e-15, follow=0.5,
                           gm_p=300e-6, gm_n=400e-6, r_gate=5e6, x_f=60e-15)
    assert stage.gate_f * 1e15 == pytest.approx(100)
    assert stage.gm_out == pytest.approx(500e-6)
    # 2 pi 6 MHz x 100 fF / (250 uS x 500 uS) = 3.76991e-6 / 1.25e-7
    assert stage.r_x(6e6) == pytest.approx(30.1593, abs=1e-4)
    assert stage.r_x(18e6) == pytest.approx(3 * 30.1593, abs=1e-3)
    # 1/(250 uS x 5 Mohm x 500 uS) = 1.6 ohm, then 1.6/(270 + 1.6)
    assert stage.r_x_dc == pytest.approx(1.6)
    assert stage.gain_error(270.0) == pytest.approx(1.6 / 271.6)
    # 250 uS x 0.5 / (2 pi (100 fF + 0.3 pF x 0.5)) = 79.577 MHz, atan(18/79.577) = 12.745 degrees
    assert stage.unity_hz(1e3, 0.3e-12) == pytest.approx(79.5775e6, rel=1e-5)
    assert stage.lag_deg(18e6, 1e3, 0.3e-12) == pytest.approx(12.7450, abs=1e-3)
    # f_u = 18 MHz / tan(18 degrees) = 55.398 MHz, (125 uA/V / (2 pi 55.398 MHz) - 100 fF) / 0.5 = 518.26 fF
    assert stage.cc_max_f(18e6, 1e3, 18.0) * 1e15 == pytest.approx(518.26, rel=1e-4)
    # 250 uS / (2 pi 400 MHz tan(40.5 degrees)) = 116.46 fF
    assert stage.cc_min_f(400e6, 49.5) * 1e15 == pytest.approx(116.46, rel=1e-4)
    # 2 pi 5 MHz x 3 kohm x (0.2 pF + 60 fF) = 2.4504 %, and 2.7 % leaves 0.22648 pF for Cc
    assert stage.alpha_error(5e6, 3e3, 0.2e-12) == pytest.approx(0.024504, rel=1e-4)
    assert stage.cc_alpha_max_f(5e6, 3e3, 0.027) * 1e15 == pytest.approx(226.48, rel=1e-4)


def test_gate_capacitances_hand_calculation():
    print("conveyor: C at GP and GN from made-up device data")
    points = {name: point(gate_f_per_um=2e-15, overlap_f_per_um=0.5e-15, drain_f_per_um=1e-15,
                          source_f_per_um=3e-15) for name in conveyor.GROUPS}
    points["outp"] = point(gm_per_a=8.0, gate_f_per_um=2e-15, overlap_f_per_um=0.5e-15)
    points["outp_cascode"] = point(gm_per_a=16.0)
    points["outn"] = point(gm_per_a=10.0, gate_f_per_um=1e-15, overlap_f_per_um=0.5e-15)
    points["outn_cascode"] = point(gm_per_a=10.0)
    devices = {name: conveyor.Device("m", width, 1.0, 1) for name, width in
               (("outp", 20.0), ("outn", 10.0), ("pcas", 18.0), ("ncas", 4.0), ("fsn", 1.0), ("fsp", 2.0))}
    gate_p, gate_n = conveyor.gate_capacitances(points, devices)
    # GP: 2 x 20 x (2 + 0.5 x 0.5) + 18 x 1 + (1 x 4 + 2 x 4) / 2 = 90 + 18 + 6 fF
    assert gate_p * 1e15 == pytest.approx(114)
    # GN: 2 x 10 x (1 + 0.5 x 1) + 4 x 1 + 6 = 30 + 4 + 6 fF
    assert gate_n * 1e15 == pytest.approx(40)


def test_gate_resistance_hand_calculation():
    print("conveyor: 20 x 125 kohm parallel to 25 x 250 kohm = 1.7857 Mohm")
    points = synthetic_points()
    points["pcas"] = point(gm_per_a=10.0, gds_per_a=0.5)
    points["fold"] = point(gds_per_a=0.1)
    points["ncas"] = point(gm_per_a=12.5, gds_per_a=0.5)
    points["mirror"] = point(gds_per_a=0.2)
    assert conveyor.gate_resistance(points) == pytest.approx(2.5e6 * 6.25e6 / 8.75e6)


def test_currents_hand_calculation():
    print("conveyor: current factors and the VDD current at 60 uA by design")
    points = synthetic_points()
    assert conveyor.current_factor(points["sink"]) == pytest.approx(1.032)
    assert conveyor.current_factor(points["fold"]) == pytest.approx(0.95)
    assert conveyor.output_factor(points) == pytest.approx((0.84 + 0.85) / 2)
    supply, loop = conveyor.supply_ua(points, 60.0)
    # folds 80 x 1.032 x 0.95 = 78.432 uA, outputs 60 x 0.845 = 50.7 uA
    assert loop == pytest.approx(2 * 78.432 + 2 * 50.7)
    # bias branches 4 x 5 uA and replicas 2 x 6 uA
    assert supply == pytest.approx(10 + 32 * 1.032 + 2 * loop)


def test_output_current_from_the_worst_corner_in_either_order():
    print("conveyor: the output current that the budget leaves, with the worst corner first and last")
    low, high = synthetic_points(), synthetic_points()
    high["sink"] = point(ratio=1.064)
    supply_high = conveyor.supply_ua(high, 0.0)[0]
    per_ua = conveyor.supply_ua(high, 1.0)[0] - supply_high
    expected = math.floor((650 / 1.1 - supply_high) / per_ua / 0.5) * 0.5
    assert conveyor.output_design_current({"a": low, "b": high}) == expected
    assert conveyor.output_design_current({"b": high, "a": low}) == expected
    assert conveyor.output_design_current({"a": low}) > expected


def test_output_current_when_the_fixed_part_leaves_nothing():
    print("conveyor: folds that use the whole budget")
    points = synthetic_points()
    points["fold"] = point(ratio=3.0)
    with pytest.raises(conveyor.ConveyorError, match="alone exceed"):
        conveyor.output_design_current({"tt": points})


def test_sizes_from_density_and_fingers():
    print("conveyor: W = I / density x L on the 5 nm grid, and the finger count")
    part = conveyor.sized(conveyor.GROUPS["input"], 20.0)
    assert (part.w_um, part.l_um, part.fingers) == (50.0, 0.5, 5)
    part = conveyor.sized(conveyor.GROUPS["outp"], 60.0)
    assert (part.w_um, part.l_um, part.fingers) == (9.23, 0.4, 2)
    assert part.spice() == "w=9.23u l=0.4u ng=2"
    assert conveyor.fingers_for(10.0) == 1 and conveyor.fingers_for(10.01) == 2
    with pytest.raises(conveyor.ConveyorError, match="below"):
        conveyor.sized(conveyor.GROUPS["fsn"], 2.0)
    for current in (0.0, -1.0, float("nan")):
        with pytest.raises(conveyor.ConveyorError):
            conveyor.sized(conveyor.GROUPS["input"], current)


def test_triode_hand_calculation():
    print("conveyor: a triode at 0.1 of a 4.5/0.45 diode is 1/1 um")
    diode = conveyor.Device(conveyor.PMOS, 4.5, 0.45, 1)
    part = conveyor.triode(diode, 0.1, "p")
    assert (part.w_um, part.l_um, part.model) == (1.0, 1.0, conveyor.PMOS)


def test_rppd_line_and_length():
    print("conveyor: 1110 ohm at 4 um and 2670 ohm at 10 um give 70 + 260 ohm/um, so 2100 ohm is 7.81 um")
    line = conveyor.rppd_line((4.0, 1110.0), (10.0, 2670.0))
    assert line == pytest.approx((70.0, 260.0))
    assert conveyor.rppd_length(2100.0, line) == pytest.approx(7.81)
    with pytest.raises(conveyor.ConveyorError, match="same length"):
        conveyor.rppd_line((4.0, 1110.0), (4.0, 1200.0))
    with pytest.raises(conveyor.ConveyorError, match="does not grow"):
        conveyor.rppd_line((4.0, 2670.0), (10.0, 1110.0))
    with pytest.raises(conveyor.ConveyorError, match="needs an rppd"):
        conveyor.rppd_length(150.0, line)


def probe_output(points):
    """What ngspice would print for the probe deck, from made-up device data."""
    lines = []
    for index, (name, group) in enumerate(conveyor.GROUPS.items(), start=1):
        value = points[name]
        width = conveyor.sized(group, group.probe_ua).w_um
        current = group.probe_ua * 1e-6
        current *= value.ratio
        printed = {"ids": current, "gm": value.gm_per_a * current, "gds": value.gds_per_a * current,
                   "cgg": 1e-15, "cgsol": 0.0, "cgdol": 0.0, "cjd": 0.0, "cjs": 0.0, "cgs": 0.0}
        printed["cgg"] = value.gate_f_per_um * width
        for quantity, number in printed.items():
            lines.append(f"{conveyor._name(index, group, quantity)} = {number:.9e}")
        lines += [f"v(g{index}) = {value.vgs:.6f}", f"v(s{index}) = 0.000000e+00", f"v(d{index}) = {value.vds:.6f}"]
    return "\n".join(lines) + "\n"


def test_probe_output_parses_and_a_missing_or_garbled_value_fails():
    print("conveyor: the probe's printout, then one value missing, one garbled and one negative gm")
    points = synthetic_points()
    text = probe_output(points)
    found = conveyor.parse_probe(text)
    assert found["input"].gm_per_a == pytest.approx(20.0)
    assert found["fold"].ratio == pytest.approx(0.95) and found["outn"].ratio == pytest.approx(0.84)
    assert found["fold"].vgs == pytest.approx(0.8) and found["fold"].vds == pytest.approx(0.5)
    assert found["outp"].gate_f_per_um * 1e15 == pytest.approx(2)

    lines = text.splitlines()
    dropped = "\n".join(line for line in lines if not line.startswith("@n.xm3.nsg13_hv_nmos[gm]"))
    with pytest.raises(conveyor.ConveyorError, match="gm"):
        conveyor.parse_probe(dropped)
    garbled = text.replace("@n.xm4.nsg13_hv_pmos[gds] = ", "@n.xm4.nsg13_hv_pmos[gds] = x")
    with pytest.raises(conveyor.ConveyorError, match="gds"):
        conveyor.parse_probe(garbled)
    negative = re.sub(r"(@n\.xm5\.nsg13_hv_nmos\[gm\] = )", r"\1-", text)
    with pytest.raises(conveyor.ConveyorError, match="does not conduct"):
        conveyor.parse_probe(negative)


def test_probe_deck_names_every_group_and_the_corner():
    print("conveyor: probe deck lines")
    corner = corners.read()[0]
    text = conveyor.probe_deck(corner)
    assert text.splitlines()[0] == "* conveyor device groups at tt"
    assert ".lib cornerMOShv.lib mos_tt" in text
    for name in conveyor.GROUPS:
        assert f"* {name}" in text
    assert "xm4 d4 g4 s4 vdd sg13_hv_pmos w=80u l=1u ng=16" in text
    assert "vd5 d5 0 {agnd-0.15}" in text


def test_assemble_rejects_missing_groups_and_bad_targets():
    print("conveyor: device data without the output NMOS, and R_x targets of 0 and NaN")
    points = synthetic_points()
    del points["outn"]
    with pytest.raises(conveyor.ConveyorError, match="outn"):
        conveyor.assemble({"tt": points}, RPPD, 43.41)
    for target in (0.0, float("nan")):
        with pytest.raises(conveyor.ConveyorError, match="target"):
            conveyor.assemble({"tt": synthetic_points()}, RPPD, target)


def test_worst_corner_in_either_order(sized):
    print("conveyor: the worst corner of a figure, largest and smallest")
    assert sized.worst("r_x_6mhz_ohm") == ("ss_hot", sized.figures["ss_hot"].r_x_6mhz_ohm)
    assert sized.worst("gm1_us", largest=False)[0] == "ss_hot"
    swapped = dataclasses.replace(sized, figures=dict(reversed(list(sized.figures.items()))))
    assert swapped.worst("r_x_6mhz_ohm") == sized.worst("r_x_6mhz_ohm")
    assert swapped.worst("gm1_us", largest=False) == sized.worst("gm1_us", largest=False)


def with_figure(sized, corner, **changes):
    figures = dict(sized.figures)
    figures[corner] = dataclasses.replace(figures[corner], **changes)
    return dataclasses.replace(sized, figures=figures)


def test_findings_just_past_each_limit(sized):
    print("conveyor: each hand-model figure just inside and just past its row less 10 %")
    assert all(met for met, _ in conveyor.findings(sized))
    cases = (("r_x_6mhz_ohm", 43.41 / 1.1), ("gain_error_pct", 1.0 / 1.1), ("lag_18mhz_deg", 20 / 1.1),
             ("alpha_error_pct", 3.0 / 1.1), ("supply_ua", 650 / 1.1))
    for index, (attribute, edge) in enumerate(cases):
        inside = with_figure(sized, "tt", **{attribute: edge * 0.9999})
        assert conveyor.findings(inside)[index][0]
        outside = with_figure(sized, "tt", **{attribute: edge * 1.0001})
        assert not conveyor.findings(outside)[index][0]
        with pytest.raises(conveyor.ConveyorError, match="hand model fails"):
            conveyor.check(outside)


def test_cc_window_edges(sized):
    print("conveyor: Cc just inside and just outside its window")
    cc = conveyor.CC_PF
    low = with_figure(sized, "tt", cc_min_pf=cc * 1.0001)
    high = with_figure(sized, "tt", cc_max_pf=cc * 0.9999)
    assert not conveyor.findings(low)[-1][0]
    assert not conveyor.findings(high)[-1][0]
    assert conveyor.findings(with_figure(sized, "tt", cc_min_pf=cc * 0.9999, cc_max_pf=cc * 1.0001))[-1][0]


def test_cell_fills_every_placeholder_with_kit_devices(sized):
    print("conveyor: the generated cell")
    template = writer.CONVEYOR_TEMPLATE.read_text()
    placeholders = {match.group("named") or match.group("braced")
                    for match in string.Template.pattern.finditer(template)}
    assert placeholders == set(conveyor.fields(sized)) | {"note", "summary"}

    text = writer.conveyor_cell_text(sized)
    lines = text.splitlines()
    assert lines[0].startswith("* conveyor: ")
    assert "Generated by the sizing package (python -m sizing write)" in lines[1]
    assert "$" not in text
    assert ".subckt conveyor Y1 Y2 Y3 XP XN ZP ZN AGND VDD VSS IBIAS" in lines
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            assert words[-1] in KIT_MODELS | OWN_CELLS or any(word in KIT_MODELS for word in words), line
            assert not any(word.lower().startswith("m=") for word in words), line
        assert not (words and words[0][0].upper() in "RCLEGFHBVI"), line
    assert "XB3 DB3 M3 SB3 VSS sg13_hv_nmos w=50u l=0.5u ng=5" in lines
    assert "XR1 SA1 SB1 VSS rppd w=1u l=17.04u" in lines


def test_sizes_file_holds_the_conveyor_tables(sized):
    print("conveyor: the [conveyor] tables of sizes.toml")
    data = tomllib.loads(writer.sizes_text(synthetic_design(), sized))
    table = data["conveyor"]
    assert table["output_design_ua"] == sized.out_design_ua
    assert table["degeneration_ohm"] == 4500.0 and table["rppd_l_um"] == 17.04
    assert table["devices"]["input"] == {"model": "sg13_hv_nmos", "w_um": 50.0, "l_um": 0.5, "fingers": 5}
    assert set(table["hand_model"]) == {"tt", "ss_hot"}
    assert table["hand_model"]["ss_hot"]["r_x_6mhz_ohm"] == float(writer.number(
        sized.figures["ss_hot"].r_x_6mhz_ohm))
    assert "conveyor" not in tomllib.loads(writer.sizes_text(synthetic_design()))


def test_check_fails_on_a_changed_conveyor_cell(tmp_path, sized):
    print("check: a conveyor cell with one width changed, and a missing one")
    design = synthetic_design()
    results = synthetic_results(design)
    committed, fresh = tmp_path / "committed", tmp_path / "fresh"
    writer.write(design, results, committed, RUN, sized)
    writer.write(design, results, fresh, RUN, sized)
    items = command.verdicts(design, results, committed, fresh, set(), sized)
    assert not any(item.failed for item in items)
    assert any(item.text == "cells/conveyor.spice matches the sizing" for item in items)

    path = committed / writer.CONVEYOR_CELL
    path.write_text(path.read_text().replace("w=50u l=0.5u ng=5", "w=51u l=0.5u ng=5", 1))
    items = command.verdicts(design, results, committed, fresh, set(), sized)
    failed = [item.text for item in items if item.failed]
    assert len(failed) == 1 and failed[0].startswith("cells/conveyor.spice would change at line")
    path.unlink()
    assert command.compare(committed, fresh, writer.CONVEYOR_CELL).failed


def simulation_deck(corner, cell):
    """R_x into XP at 6 MHz and the XP loop's VDD current, with every Y at AGND."""
    loop = ("xfa", "xfb", "xop", "xzp")
    return "\n".join([
        "* conveyor prediction check",
        corner.header().rstrip(),
        cell,
        "vdd vdd 0 {vdd}",
        "vagnd agnd 0 {agnd}",
        "ibias vdd ibias 10u",
        "xc agnd agnd agnd xp xn zp zn agnd vdd 0 ibias conveyor",
        "vzp zp agnd 0",
        "vzn zn agnd 0",
        "rxn xn agnd 1k",
        "iinject agnd xp dc 0 ac 1",
        ".control",
        "op",
        "let loop_ua = 1e6 * (" + " + ".join(f"abs(@n.xc.xlp.{name}.nsg13_hv_pmos[ids])" for name in loop) + ")",
        "print loop_ua",
        "ac lin 1 6meg 6meg",
        "let r_x_ohm = mag(v(xp))",
        "print r_x_ohm",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def built():
    print("conveyor: sizing from ngspice device data at every corner")
    return conveyor.build(43.41)


def test_prediction_against_ngspice_at_tt(built):
    print("conveyor: R_x at 6 MHz and the loop current at tt, hand model against the generated cell in ngspice")
    corner = corners.read()[0]
    found = spice.values(spice.run(simulation_deck(corner, writer.conveyor_cell_text(built)), "conveyor-check"),
                         ("loop_ua", "r_x_ohm"))
    predicted = built.figures["tt"]
    print(f"conveyor: R_x {found['r_x_ohm']:.2f} ohm simulated, {predicted.r_x_6mhz_ohm:.2f} ohm predicted; "
          f"loop {found['loop_ua']:.1f} uA simulated, {predicted.loop_ua:.1f} uA predicted")
    assert 1 / 1.4 < found["r_x_ohm"] / predicted.r_x_6mhz_ohm < 1.4
    assert 1 / 1.1 < found["loop_ua"] / predicted.loop_ua < 1.1


def test_built_conveyor_meets_its_hand_model(built):
    print("conveyor: the sized conveyor's own findings")
    assert all(met for met, _ in conveyor.findings(built))
    assert built.out_design_ua > 0 and built.cc_pf == conveyor.CC_PF
