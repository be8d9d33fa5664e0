"""Tests of the W buffer's sizing"""

import dataclasses
import math
import re
import string
import tomllib

import pytest
from test_design import synthetic_design
from test_writer import RUN, synthetic_results

import sizing.__main__ as command
from sizing import corners, spice, wbuffer, writer

KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
PORTS = ".subckt wbuffer VDD VSS ZN OUT IBIAS"


def point(**changes):
    values = dict(gm_per_a=15.0, gmb_per_a=2.0, gds_per_a=0.2, source_f_per_um=1e-15, drain_f_per_um=0.4e-15,
                  bulk_f_per_um=0.1e-15, junction_s_f_per_um=0.3e-15, junction_d_f_per_um=0.2e-15, vgs=0.9,
                  ratio=1.0)
    values.update(changes)
    return wbuffer.Point(**values)


def synthetic_points(scale=1.0):
    """Device data of every group; scale multiplies the input pair's gm."""
    points = {name: point() for name in wbuffer.GROUPS}
    points["input"] = point(gm_per_a=18.0 * scale)
    points["bias_sink"] = point(ratio=1.05)
    points["tail"] = point(ratio=0.99)
    points["sink"] = point(ratio=1.01)
    points["out_n"] = point(gm_per_a=13.5, gmb_per_a=1.8, gds_per_a=0.4, ratio=1.3)
    points["out_p"] = point(gm_per_a=10.0, gmb_per_a=0.0, gds_per_a=0.05, ratio=1.05)
    return points


def test_output_factor_hand_calculation():
    print("wbuffer: the translinear loop shares ln 1.3/13.5 + ln 1.05/10 in proportion to 1/13.5 and 1/10")
    # ln 1.3 = 0.262364, /13.5 = 0.0194344; ln 1.05 = 0.0487902, /10 = 0.00487902; sum 0.0243134
    # 1/13.5 + 1/10 = 0.174074, so ln(factor) = 0.139673 and the factor is 1.149894
    assert wbuffer.output_factor(synthetic_points()) == pytest.approx(1.149894, rel=1e-5)


def test_supply_hand_calculation():
    print("wbuffer: VDD current of IBIAS, two bias branches, the tail, the stack and the follower pair")
    points = synthetic_points()
    # 10 + 2 x 5 x 1.05 + 64 x 0.99 + 7.5 x 1.01 + 300 x 1.149894
    expected = 10 + 10.5 + 63.36 + 7.575 + 344.9682
    assert wbuffer.supply_ua(points, 64.0, 300.0) == pytest.approx(expected, rel=1e-5)
    assert wbuffer.supply_ua(points, 64.0, 0.0) == pytest.approx(91.435)


def made_up_stage(**changes):
    """A stage whose mirror and cascode poles lie far out and whose R_GN is large, so that T = w_u/s/(1 + s/p_o)."""
    values = dict(gm_ota=500e-6, r_gn=1e12, gm_n=4e-3, gm_p=3e-3, g_out=7.7e-3, c_gn=1.5e-12, c_gp=0.1e-12,
                  c_gs=0.6e-12, c_f=1.4e-12, c_out=0.1e-12, mirror=1e16, cascode=1e16)
    values.update(changes)
    return wbuffer.Stage(**values)


def test_stage_hand_calculation():
    print("wbuffer: crossover, zero, DC loop gain, fast conductance and output pole of a made-up stage")
    stage = made_up_stage()
    # A = 7/7.7, w_u = A x 500 uS / 1.6 pF = 2.840909e8 rad/s, w_z = 500 uS / 1.4 pF = 3.571429e8 rad/s
    assert stage.follow == pytest.approx(0.9090909)
    assert stage.unity == pytest.approx(2.840909e8, rel=1e-6)
    assert stage.zero == pytest.approx(3.571429e8, rel=1e-6)
    assert stage.loop_dc == pytest.approx(500e-6 * 1e12 * 0.9090909, rel=1e-6)
    # 7.7 mS x 1.6/(1.6 + 0.6) = 5.6 mS, and 5.6 mS/(5 pF + 0.1 pF) = 1.098039e9 rad/s
    assert stage.g_fast == pytest.approx(5.6e-3)
    assert stage.output_pole(5e-12) == pytest.approx(1.098039e9, rel=1e-6)


def test_gain_and_zout_hand_calculation():
    print("wbuffer: OUT/ZN = A (gm + s C_f)/(A gm + s C_G (1 + s/p_o)) and |Zout| of the made-up stage")
    stage = made_up_stage()
    # at 20 MHz, s = j 1.256637e8: A (gm + s C_f) = 0.9090909 (500e-6 + j 1.759292e-4)
    # A gm + s C_G (1 + s/p_o) = 4.545455e-4 + j 2.010619e-4 (1 + j 0.1144436) = 4.315352e-4 + j 2.010619e-4
    # ratio = (4.545455e-4 + j 1.599356e-4) / (4.315352e-4 + j 2.010619e-4), |ratio| = 1.012153, -5.597 degrees
    gain = complex(stage.gain(20e6, 5e-12))
    assert abs(gain) == pytest.approx(1.012153, rel=1e-4)
    assert math.degrees(math.atan2(gain.imag, gain.real)) == pytest.approx(-5.597, abs=2e-3)
    # no load at 1 kHz, well above the gates' pole: |Zout| is 1/(G' |T|) = 1/(5.6 mS x w_u/(2 pi 1 kHz)) = 3.9494 mohm
    assert stage.zout(1e3) == pytest.approx(3.9494e-3, rel=1e-3)
    # at 10 MHz: |1 + T| with T = w_u/(j w)/(1 + j w/p_o), p_o = 5.6 mS/0.1 pF = 5.6e10 rad/s
    # w = 6.283185e7: T = -j 4.521447 (1 - j 0.0011220)/(1 + 1.259e-6) = -0.0050730 - j 4.521441
    # |1 + T| = |0.9949270 - j 4.521441| = 4.629612, |Zout| = 1/(5.6 mS x 4.629612) = 38.5716 ohm
    assert stage.zout(10e6) == pytest.approx(38.5716, rel=1e-3)


def test_phase_margin_and_overshoot_hand_calculation():
    print("wbuffer: a two-pole loop with p_o = 2 w_u has 63.43 degrees and, without the feedforward zero, "
          "4.32 % overshoot")
    # p_o = 2 w_u: the crossover w_c solves (w_u/w)^2 = 1 + (w/2 w_u)^2, so (w/w_u)^2 = 2 (sqrt(2) - 1),
    # w_c = 0.910180 w_u, and the margin is 90 - atan(0.455090) = 65.53 degrees
    stage = made_up_stage(c_f=1e-21)
    pole_load = stage.g_fast / (2 * stage.unity) - stage.c_out
    assert stage.output_pole(pole_load) == pytest.approx(2 * stage.unity)
    assert stage.phase_margin(pole_load) == pytest.approx(65.53, abs=0.02)
    # closed loop 1/(1 + s/w_u + s^2/(2 w_u^2)): zeta = sqrt(2)/2, overshoot exp(-pi) = 4.3214 %
    assert stage.overshoot(pole_load) == pytest.approx(4.3214, abs=0.01)


def test_gate_capacitances_hand_calculation():
    print("wbuffer: C at GN and GP from made-up device data")
    points = {name: point() for name in wbuffer.GROUPS}
    points["out_n"] = point(source_f_per_um=1.2e-15, drain_f_per_um=0.4e-15, bulk_f_per_um=0.1e-15)
    points["out_p"] = point(source_f_per_um=1.1e-15, drain_f_per_um=0.2e-15, bulk_f_per_um=0.3e-15)
    devices = {name: wbuffer.Device("m", width, 0.45, 1) for name, width in
               (("out_n", 100.0), ("out_p", 200.0), ("mirror", 40.0), ("feed", 15.0), ("cascode", 10.0),
                ("sink", 7.5), ("stack_n", 3.0), ("stack_p", 6.0))}
    gn, gp = wbuffer.gate_capacitances(points, devices, 0.9)
    # GN: 100 x (0.4 + 0.1 + 0.1 x 1.2) + (40 + 15 + 10) x (0.4 + 0.2) + 3 x 0.1 = 62 + 39 + 0.3 fF
    assert gn * 1e15 == pytest.approx(101.3)
    # GP: 200 x (0.2 + 0.1 x 1.4) + 7.5 x 0.6 + 6 x 0.2 = 68 + 4.5 + 1.2 fF
    assert gp * 1e15 == pytest.approx(73.7)
    # the followers' gate to source: 100 x 1.2 + 200 x (1.1 + 0.3) fF
    assert wbuffer.follower_gate_source(points, devices) * 1e15 == pytest.approx(400.0)


def test_sizes_fingers_and_repeated_units():
    print("wbuffer: W = I / density x L on the 5 nm grid, fingers of at most 10 um, and the follower pair as "
          "repeated stack fingers")
    part = wbuffer.sized(wbuffer.GROUPS["tail"], 64.0)
    assert (part.w_um, part.l_um, part.fingers) == (64.0, 2.0, 7)
    assert part.spice() == "w=64u l=2u ng=7"
    assert wbuffer.fingers_for(10.0) == 1 and wbuffer.fingers_for(10.01) == 2
    devices = wbuffer.devices_for(64.0, 41)
    assert devices["out_n"].fingers == 41 * devices["stack_n"].fingers
    assert devices["out_n"].w_um == pytest.approx(41 * devices["stack_n"].w_um)
    assert devices["out_p"].w_um / devices["out_p"].fingers == pytest.approx(devices["stack_p"].w_um)
    for ratio in (1, 2.5, "41"):
        with pytest.raises(wbuffer.BufferError, match="ratio"):
            wbuffer.devices_for(64.0, ratio)
    with pytest.raises(wbuffer.BufferError, match="below"):
        wbuffer.sized(wbuffer.GROUPS["cascode"], 0.5)
    for current in (0.0, -1.0, float("nan")):
        with pytest.raises(wbuffer.BufferError):
            wbuffer.sized(wbuffer.GROUPS["tail"], current)


def test_ratio_from_the_worst_corner_in_either_order():
    print("wbuffer: the stack ratio that the current budget leaves, with the worst corner first and last")
    low, high = synthetic_points(), synthetic_points()
    high["out_n"] = point(gm_per_a=13.5, gmb_per_a=1.8, gds_per_a=0.4, ratio=1.5)
    # the high corner: fixed 91.435 uA and 7.5 uA x 1.222095 per ratio unit, so (490.909 - 91.435)/9.16571 = 43.58
    # the low corner: 7.5 uA x 1.149895 per unit, (490.909 - 91.435)/8.62421 = 46.32
    assert wbuffer.ratio_for_budget({"a": low, "b": high}, 64.0) == 43
    assert wbuffer.ratio_for_budget({"b": high, "a": low}, 64.0) == 43
    assert wbuffer.ratio_for_budget({"a": low}, 64.0) == 46
    # a 460 uA tail leaves 490.909 - 483.475 uA, less than two units
    with pytest.raises(wbuffer.BufferError, match="no current"):
        wbuffer.ratio_for_budget({"a": low}, 460.0)


def test_smallest_by_bisection():
    print("wbuffer: the smallest whole number that passes, at either end and past the end")
    assert wbuffer.smallest(10, 400, lambda value: value >= 57) == 57
    assert wbuffer.smallest(10, 400, lambda value: value >= 10) == 10
    assert wbuffer.smallest(10, 400, lambda value: value >= 400) == 400
    assert wbuffer.smallest(10, 400, lambda value: value >= 401) is None


def test_capacitor_corners():
    print("wbuffer: cap_cmim at typ, wcs and bcs, and an unknown corner")
    corner = corners.read()[0]
    assert wbuffer.mim_f(1.4, corner) * 1e12 == pytest.approx(1.4)
    assert wbuffer.mim_f(1.4, dataclasses.replace(corner, cap="wcs")) * 1e12 == pytest.approx(1.54)
    assert wbuffer.mim_f(1.4, dataclasses.replace(corner, cap="bcs")) * 1e12 == pytest.approx(1.26)
    with pytest.raises(wbuffer.BufferError, match="capacitor corner"):
        wbuffer.mim_f(1.4, dataclasses.replace(corner, cap="nokit"))


def probe_output(points):
    """What ngspice would print for the probe deck, from made-up device data."""
    lines = []
    for index, (name, group) in enumerate(wbuffer.GROUPS.items(), start=1):
        value = points[name]
        width = wbuffer.sized(group, group.probe_ua).w_um
        current = group.probe_ua * 1e-6 * value.ratio
        printed = {"ids": current, "gm": value.gm_per_a * current, "gmb": value.gmb_per_a * current,
                   "gds": value.gds_per_a * current, "cgs": value.source_f_per_um * width, "cgd": 0.0,
                   "cgb": value.bulk_f_per_um * width, "cgsol": 0.0, "cgdol": value.drain_f_per_um * width,
                   "cjs": value.junction_s_f_per_um * width, "cjd": value.junction_d_f_per_um * width}
        for quantity, number in printed.items():
            lines.append(f"{wbuffer._name(index, group, quantity)} = {number:.9e}")
        drain = f"g{index}" if group.drain is None else f"d{index}"
        lines += [f"v(g{index}) = {value.vgs:.6f}", f"v(s{index}) = 0.000000e+00", f"v({drain}) = 1.0"]
    return "\n".join(lines) + "\n"


def test_probe_output_parses_and_a_missing_or_garbled_value_fails():
    print("wbuffer: the probe's printout, then one value missing, one garbled and one negative gm")
    points = synthetic_points()
    text = probe_output(points)
    found = wbuffer.parse_probe(text)
    assert found["input"].gm_per_a == pytest.approx(18.0)
    assert found["out_n"].ratio == pytest.approx(1.3) and found["out_n"].gmb_per_a == pytest.approx(1.8)
    assert found["out_p"].drain_f_per_um * 1e15 == pytest.approx(0.4)
    assert found["tail"].vgs == pytest.approx(0.9)

    index = list(wbuffer.GROUPS).index("input") + 1
    dropped = "\n".join(line for line in text.splitlines()
                        if not line.startswith(f"@n.xm{index}.nsg13_hv_nmos[gm] "))
    with pytest.raises(wbuffer.BufferError, match="gm"):
        wbuffer.parse_probe(dropped)
    garbled = text.replace(f"@n.xm{index}.nsg13_hv_nmos[gds] = ", f"@n.xm{index}.nsg13_hv_nmos[gds] = x")
    with pytest.raises(wbuffer.BufferError, match="gds"):
        wbuffer.parse_probe(garbled)
    negative = re.sub(rf"(@n\.xm{index}\.nsg13_hv_nmos\[gm\] = )", r"\1-", text)
    with pytest.raises(wbuffer.BufferError, match="does not conduct"):
        wbuffer.parse_probe(negative)


def test_probe_deck_puts_each_group_on_its_bias():
    print("wbuffer: probe deck lines, diodes without a twin and PMOS bulks on their source")
    corner = corners.read()[0]
    text = wbuffer.probe_deck(corner)
    assert text.splitlines()[0] == "* W buffer device groups at tt"
    assert ".lib cornerMOShv.lib mos_tt" in text
    for name in wbuffer.GROUPS:
        assert f"* {name}" in text
    names = list(wbuffer.GROUPS)
    stack_p = names.index("stack_p") + 1
    out_p = names.index("out_p") + 1
    out_n = names.index("out_n") + 1
    assert f"xm{stack_p} g{stack_p} g{stack_p} s{stack_p} s{stack_p} sg13_hv_pmos" in text
    assert f"xr{stack_p} " not in text
    assert f"xm{out_p} d{out_p} g{out_p} s{out_p} s{out_p} sg13_hv_pmos" in text
    assert f"xm{out_n} d{out_n} g{out_n} s{out_n} 0 sg13_hv_nmos" in text
    assert f"vd{out_n} d{out_n} 0 {{vdd}}" in text


def test_assemble_rejects_missing_groups_and_bad_targets():
    print("wbuffer: device data without the output PMOS, and gamma targets of 0, 1 and NaN")
    chosen = corners.read()[:1]
    points = synthetic_points()
    del points["out_p"]
    with pytest.raises(wbuffer.BufferError, match="out_p"):
        wbuffer.assemble(chosen, {"tt": points}, 0.9495)
    for target in (0.0, 1.0, float("nan")):
        with pytest.raises(wbuffer.BufferError, match="target"):
            wbuffer.assemble(chosen, {"tt": synthetic_points()}, target)


def figures(**changes):
    values = dict(corner="tt", out_ua=350.0, tail_ua=64.0, iq_ua=450.0, gm_ota_us=580.0, g_out_ms=9.0,
                  follow=0.91, c_gn_ff=1500.0, c_gp_ff=95.0, c_out_ff=130.0, loop_dc=250.0, unity_mhz=52.0,
                  zero_mhz=66.0, pole_5pf_mhz=205.0, gamma_min=0.98, gamma_max=1.04, lag_5mhz_deg=1.1,
                  zout_10mhz_ohm=28.0, zout_ohm=28.0, phase_margin_deg=68.0, overshoot_pct=6.0)
    values.update(changes)
    return wbuffer.Figures(**values)


@pytest.fixture
def made_up():
    rows = {"tt": figures(), "ss_hot": figures(corner="ss_hot", gamma_min=0.96, zout_ohm=48.0, iq_ua=430.0)}
    return wbuffer.Buffer(devices=wbuffer.devices_for(64.0, 41), tail_ua=64.0, ratio=41, feedforward_pf=1.4,
                          figures=rows, gamma_target=0.9495, tail_equation_ua=50.0, ratio_zout=24,
                          window_pf=(1.16, 2.04))


def with_figure(buffer, corner, **changes):
    rows = dict(buffer.figures)
    rows[corner] = dataclasses.replace(rows[corner], **changes)
    return dataclasses.replace(buffer, figures=rows)


def test_worst_corner_in_either_order(made_up):
    print("wbuffer: the worst corner of a figure, largest and smallest, in both orders")
    assert made_up.worst("zout_ohm") == ("ss_hot", 48.0)
    assert made_up.worst("gamma_min", largest=False) == ("ss_hot", 0.96)
    swapped = dataclasses.replace(made_up, figures=dict(reversed(list(made_up.figures.items()))))
    assert swapped.worst("zout_ohm") == made_up.worst("zout_ohm")
    assert swapped.worst("gamma_min", largest=False) == made_up.worst("gamma_min", largest=False)


def test_findings_just_past_each_limit(made_up):
    print("wbuffer: each hand-model figure just inside and just past its row")
    assert all(met for met, _ in wbuffer.findings(made_up))
    for index, (attribute, limit, largest, _, _) in enumerate(wbuffer.limits()):
        inside = limit * (0.9999 if largest else 1.0001)
        outside = limit * (1.0001 if largest else 0.9999)
        assert wbuffer.findings(with_figure(made_up, "tt", **{attribute: inside}))[index][0], attribute
        failing = with_figure(made_up, "tt", **{attribute: outside})
        assert not wbuffer.findings(failing)[index][0], attribute
        with pytest.raises(wbuffer.BufferError, match="hand model fails"):
            wbuffer.check(failing)


def test_chosen_values_against_the_equations(made_up):
    print("wbuffer: the tail, the stack ratio and the feedforward capacitor just past what the equations allow")
    count = len(wbuffer.limits())
    assert not wbuffer.findings(dataclasses.replace(made_up, tail_equation_ua=64.5))[count][0]
    assert wbuffer.findings(dataclasses.replace(made_up, tail_equation_ua=64.0))[count][0]
    assert not wbuffer.findings(dataclasses.replace(made_up, ratio_zout=42))[count + 1][0]
    assert not wbuffer.findings(dataclasses.replace(made_up, window_pf=(1.41, 2.04)))[count + 2][0]
    assert not wbuffer.findings(dataclasses.replace(made_up, window_pf=(1.16, 1.39)))[count + 2][0]
    assert not wbuffer.findings(dataclasses.replace(made_up, window_pf=(float("nan"), float("nan"))))[count + 2][0]


def gates_on(text, net):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_hv_") \
                and words[2] == net:
            found.append(words[0])
    return found


def test_cell_fills_every_placeholder_with_kit_devices(made_up):
    print("wbuffer: the generated cell, its ports, wells and the one gate on OUT")
    template = writer.WBUFFER_TEMPLATE.read_text()
    placeholders = {match.group("named") or match.group("braced")
                    for match in string.Template.pattern.finditer(template)}
    assert placeholders == set(wbuffer.fields(made_up)) | {"note", "summary"}

    text = writer.wbuffer_cell_text(made_up)
    lines = text.splitlines()
    assert lines[0].startswith("* wbuffer: ")
    assert "Generated by the sizing package (python -m sizing write)" in lines[1]
    assert "$" not in text
    assert PORTS in lines and lines[-1] == ".ends wbuffer"
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            assert any(word in KIT_MODELS for word in words), line
            assert not any(word.lower().startswith("m=") for word in words), line
            sizes = [float(word[2:-1]) / int(next(w for w in words if w.startswith("ng="))[3:])
                     for word in words if word.startswith("w=") and "sg13_hv_" in line]
            assert all(size <= 10.0 + 1e-9 for size in sizes), line
        assert not (words and words[0][0].upper() in "RCLEGFHBVI"), line
    assert gates_on(text, "OUT") == ["XFB"]
    assert "XOP VSS GP OUT OUT sg13_hv_pmos" in text
    assert "XDP GP GP M M sg13_hv_pmos" in text
    assert "XCF ZN GN cap_cmim w=30.495u l=30.495u" in lines


def test_sizes_file_holds_the_wbuffer_tables(made_up):
    print("wbuffer: the [wbuffer] tables of sizes.toml")
    data = tomllib.loads(writer.sizes_text(synthetic_design(), None, made_up))
    table = data["wbuffer"]
    assert table["tail_ua"] == 64.0 and table["stack_ratio"] == 41 and table["output_design_ua"] == 307.5
    assert table["feedforward_pf"] == 1.4 and table["feedforward_window_pf"] == [1.16, 2.04]
    assert table["devices"]["out_n"]["fingers"] == 41
    assert set(table["hand_model"]) == {"tt", "ss_hot"}
    assert table["hand_model"]["ss_hot"]["zout_ohm"] == 48.0
    assert "wbuffer" not in tomllib.loads(writer.sizes_text(synthetic_design()))


def test_check_fails_on_a_changed_wbuffer_cell(tmp_path, made_up):
    print("check: a buffer cell with one width changed, a changed table and a missing cell")
    design = synthetic_design()
    results = synthetic_results(design)
    committed, fresh = tmp_path / "committed", tmp_path / "fresh"
    writer.write(design, results, committed, RUN, None, made_up)
    writer.write(design, results, fresh, RUN, None, made_up)
    items = command.verdicts(design, results, committed, fresh, set(), None, made_up)
    assert not any(item.failed for item in items)
    assert any(item.text == "cells/wbuffer.spice matches the sizing" for item in items)

    path = committed / writer.WBUFFER_CELL
    path.write_text(path.read_text().replace("w=64u l=2u ng=7", "w=65u l=2u ng=7", 1))
    items = command.verdicts(design, results, committed, fresh, set(), None, made_up)
    failed = [item.text for item in items if item.failed]
    assert len(failed) == 1 and failed[0].startswith("cells/wbuffer.spice would change at line")

    sizes = committed / writer.SIZES
    sizes.write_text(sizes.read_text().replace("stack_ratio = 41", "stack_ratio = 40"))
    assert command.compare(committed, fresh, writer.SIZES).failed
    path.unlink()
    assert command.compare(committed, fresh, writer.WBUFFER_CELL).failed


def simulation_deck(corner, cell):
    """|Zout| at 10 MHz with ZN at AGND and no load, and the VDD current with IBIAS taken from VDD."""
    return "\n".join([
        "* wbuffer prediction check",
        corner.header().rstrip(),
        cell,
        "vdd vdd 0 {vdd}",
        "vagnd agnd 0 {agnd}",
        "ibias vdd ibias 10u",
        "xb vdd 0 agnd out ibias wbuffer",
        "iinject 0 out dc 0 ac 1",
        ".control",
        "op",
        "let iq_ua = -i(vdd) * 1e6",
        "print iq_ua",
        "ac lin 1 10meg 10meg",
        "let zout_ohm = mag(v(out))",
        "print zout_ohm",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def built():
    print("wbuffer: sizing from ngspice device data at every corner")
    return wbuffer.build(0.9495)


def test_prediction_against_ngspice_at_tt(built):
    print("wbuffer: |Zout| at 10 MHz and the VDD current at tt, hand model against the generated cell in ngspice")
    corner = corners.read()[0]
    found = spice.values(spice.run(simulation_deck(corner, writer.wbuffer_cell_text(built)), "wbuffer-check"),
                         ("iq_ua", "zout_ohm"))
    predicted = built.figures["tt"]
    print(f"wbuffer: |Zout| {found['zout_ohm']:.2f} ohm simulated, {predicted.zout_10mhz_ohm:.2f} ohm predicted; "
          f"VDD {found['iq_ua']:.1f} uA simulated, {predicted.iq_ua:.1f} uA predicted")
    assert 1 / 1.3 < found["zout_ohm"] / predicted.zout_10mhz_ohm < 1.3
    assert 1 / 1.1 < found["iq_ua"] / predicted.iq_ua < 1.1


def test_built_buffer_meets_its_hand_model(built):
    print("wbuffer: the sized buffer's own findings")
    assert all(met for met, _ in wbuffer.findings(built))
    assert built.tail_ua == wbuffer.TAIL_UA and built.feedforward_pf == wbuffer.FEEDFORWARD_PF
