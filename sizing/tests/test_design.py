"""Tests of the tuning network's design"""

import numpy as np
import pytest

from sizing import corners, design, device

EVERY = {corner.name: corner for corner in corners.every()}
LIMIT = {"f0_low_max_hz": 4e6, "f0_high_min_hz": 6e6, "supply_max_ua": 1500.0, "offset_max_mv": 15.0,
         "a1_max_pct": 10.0}

# mu_n Cox (A/V2) and Vth (V) of a made-up device that follows equation (3)
WORLD = {
    "tt": (110e-6, 0.97),
    "ss_cold": (118e-6, 1.00),
    "ss_hot": (80e-6, 0.93),
    "ff_cold": (150e-6, 0.98),
    "ff_hot": (90e-6, 0.89),
    "ff_cold_low": (150e-6, 0.92),
    "ff_hot_low": (92e-6, 0.83),
}


def linear_table(corner, size, mu_cox, vth, start=None, stop=None, tail=0.002):
    """Equation (3) above Vth, with an exponential tail below it so that gds stays positive."""
    start = start if start is not None else 0.60
    stop = stop if stop is not None else corner.vdd / 2
    drives = np.round(np.arange(start, stop + 1e-9, 0.005), 6)
    overdrive = tail * np.logaddexp(0.0, (drives - vth) / tail)
    gds = mu_cox * size.ratio * overdrive
    return device.Table(corner, size, drives, gds, np.full(len(drives), vth))


def world(parameters=WORLD, tails=None):
    """Probes and tables of every candidate size at every corner, without ngspice."""
    probes = []
    for name in ("ss_cold", "ss_hot"):
        mu_cox, vth = parameters[name]
        corner = EVERY[name]
        top = corner.vdd / 2
        probes.append(design.Probe(corner, design.PROBE, top, mu_cox * design.PROBE.ratio * (top - vth), vth))
    target_high = LIMIT["f0_high_min_hz"] * 1.15
    sizes = {design.size_for(design.width_for(c_pf, probes, target_high).w_um) for c_pf in design.CAPACITORS_PF}
    tails = tails or {}
    tables = {name: {size: linear_table(EVERY[name], size, *parameters[name], tail=tails.get(name, 0.002))
                     for size in sizes}
              for name in parameters}
    return tables, probes


def synthetic_design(parameters=WORLD, tails=None):
    tables, probes = world(parameters, tails)
    return design.assemble(tables, probes, LIMIT)


def test_limits_come_from_the_specification():
    print("design: limits of the locked specification")
    limit = design.limits()
    assert limit == {"f0_low_max_hz": 4e6, "f0_high_min_hz": 6e6, "supply_max_ua": 1500.0,
                     "offset_max_mv": 15.0, "a1_max_pct": 10.0}


def test_limits_without_b5_fail(tmp_path):
    print("design: a specification without B5")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "B1_low"\nmax = 4.0\n')
    with pytest.raises(design.DesignError, match="B1_high"):
        design.limits(path)


def test_margins_give_6p9_and_3p8_mhz():
    print("design: 6 MHz + 15 % and 4 MHz - 5 %")
    found = synthetic_design()
    assert found.target_high_hz == pytest.approx(6.9e6)
    assert found.target_low_hz == pytest.approx(3.8e6)


def test_width_hand_calculation():
    print("design: W = 2 um / (4193.8 ohm x 100 uA/V2 x 0.5 V) = 9.538 um, rounded up to 10 um")
    # R for 6.9 MHz with 11 pF is 1/(pi x 6.9 MHz x 11 pF) = 4193.8 ohm
    probe = design.Probe(EVERY["ss_hot"], device.Size(10.0, 2.0, 2), 1.485, 100e-6 * 5.0 * 0.5, 0.985)
    assert probe.mu_cox == pytest.approx(100e-6)
    width = design.width_for(10.0, [probe], 6.9e6)
    assert width.raw_um == pytest.approx(9.538, abs=1e-3)
    assert width.w_um == 10.0
    assert width.binding == "ss_hot"


def test_width_takes_the_weaker_corner_in_either_order():
    print("design: W from the slow corner that needs most, in both orders")
    weak = design.Probe(EVERY["ss_hot"], device.Size(10.0, 2.0, 2), 1.485, 80e-6 * 5.0 * 0.5, 0.985)
    strong = design.Probe(EVERY["ss_cold"], device.Size(10.0, 2.0, 2), 1.485, 100e-6 * 5.0 * 0.5, 0.985)
    for probes in ([weak, strong], [strong, weak]):
        width = design.width_for(10.0, probes, 6.9e6)
        assert width.binding == "ss_hot"
        # 9.538 um x 100/80 = 11.92 um
        assert width.raw_um == pytest.approx(11.922, abs=1e-3)
        assert width.w_um == 12.0


def test_rounding_at_the_step():
    print("design: rounding up W by 0.5 um and down VC_MIN by 10 mV")
    assert design.round_up(10.5, 0.5) == 10.5
    assert design.round_up(10.5001, 0.5) == 11.0
    assert design.round_down(1.07, 0.01) == pytest.approx(1.07)
    assert design.round_down(1.0699, 0.01) == pytest.approx(1.06)


def test_fingers_are_even_with_at_most_10_um_each():
    print("design: finger counts")
    assert design.fingers_for(5.5) == 2
    assert design.fingers_for(20.0) == 2
    assert design.fingers_for(20.5) == 4
    assert design.fingers_for(40.5) == 6


def test_vc_min_hand_calculation_and_binding_corner_in_either_order():
    print("design: VC_MIN from two corners, each binding once, in both orders")
    size = device.Size(11.0, 2.0, 2)
    # 3.8 MHz needs 8376.6 ohm with 10 pF (tt) and 9307.3 ohm with 9 pF (ff_hot_low, cap_bcs)
    # 1/(550 uS/V x 8376.6 ohm) = 0.21706 V and 1/(550 uS/V x 9307.3 ohm) = 0.19535 V above Vth
    tt = linear_table(EVERY["tt"], size, 100e-6, 0.90)
    fast_late = linear_table(EVERY["ff_hot_low"], size, 100e-6, 0.95)
    fast_early = linear_table(EVERY["ff_hot_low"], size, 100e-6, 0.90)
    for tables in ([tt, fast_late], [fast_late, tt]):
        low_end = design.vc_min_for(tables, 10.0, 3.8e6)
        assert low_end.binding == "tt"
        assert low_end.drives["tt"] == pytest.approx(1.11706, abs=1e-4)
        assert low_end.drives["ff_hot_low"] == pytest.approx(1.14535, abs=1e-4)
        assert low_end.vc_min == pytest.approx(1.11)
    for tables in ([tt, fast_early], [fast_early, tt]):
        low_end = design.vc_min_for(tables, 10.0, 3.8e6)
        assert low_end.binding == "ff_hot_low"
        assert low_end.vc_min == pytest.approx(1.09)


def test_a_target_just_past_3p8_mhz_moves_vc_min():
    print("design: 3.8 MHz gives AGND + 1.12 V, 3.798 MHz gives AGND + 1.11 V")
    size = device.Size(11.0, 2.0, 2)
    # 0.90299 V + 0.21706 V = 1.12005 V, and 0.90299 V + 0.21694 V = 1.11993 V
    table = linear_table(EVERY["tt"], size, 100e-6, 0.90299)
    assert design.vc_min_for([table], 10.0, 3.8e6).vc_min == pytest.approx(1.12)
    assert design.vc_min_for([table], 10.0, 3.798e6).vc_min == pytest.approx(1.11)


def test_vc_min_outside_the_data_fails():
    print("design: a corner too fast for 3.8 MHz anywhere on its grid")
    table = linear_table(EVERY["tt"], device.Size(11.0, 2.0, 2), 100e-6, 0.90, start=1.2)
    with pytest.raises(device.DeviceDataError, match="outside"):
        design.vc_min_for([table], 10.0, 3.8e6)


def test_inversion_fails_at_or_below_zero_overdrive():
    print("design: overdrive of +0.1 mV, 0 and -0.1 mV at VC_MIN = AGND + 1.06 V")
    size = device.Size(11.0, 2.0, 2)

    def flat(name, vth):
        drives = np.round(np.arange(1.0, 1.2, 0.005), 6)
        return device.Table(EVERY[name], size, drives, 1e-4 * (drives - 0.9), np.full(len(drives), vth))

    found = design.overdrives_at([flat("tt", 1.0599)], 1.06)
    assert found["tt"] == pytest.approx(1e-4)
    with pytest.raises(design.InversionError, match="ss_cold"):
        design.overdrives_at([flat("tt", 1.0599), flat("ss_cold", 1.06)], 1.06)
    with pytest.raises(design.InversionError, match="ss_cold"):
        design.overdrives_at([flat("ss_cold", 1.0601), flat("tt", 1.0599)], 1.06)


def test_capacitor_rule_just_past_25_kohm_and_10000_um2():
    print("design: the C rule at its limits, rows in either order")

    def row(c_pf, load_max, area=None):
        area = area if area is not None else c_pf / 1.5e-3
        return design.TradeRow(c_pf, area, 20.0, 11.0, 2, 1.06, 500.0, load_max)

    rows = [row(7.5, 25000.1), row(10.0, 25000.0), row(15.0, 15000.0)]
    assert design.choose_capacitor(rows).c_pf == 10.0
    assert design.choose_capacitor(list(reversed(rows))).c_pf == 10.0
    rows = [row(10.0, 25000.1), row(15.0, 15000.0)]
    assert design.choose_capacitor(rows).c_pf == 15.0
    rows = [row(10.0, 25000.1), row(15.0, 15000.0, area=10000.1)]
    with pytest.raises(design.DesignError, match="no C"):
        design.choose_capacitor(rows)
    assert row(15.0, 15000.0, area=10000.0).allowed


def test_trade_row_area_and_noise():
    print("design: 10 pF is 6666.7 um2 and 20.35 uV rms at 300 K")
    tables = [linear_table(EVERY[name], device.Size(11.0, 2.0, 2), *WORLD[name]) for name in WORLD]
    row = design.trade_row(10.0, 11.0, tables, 3.8e6)
    assert row.area_um2 == pytest.approx(6666.67, abs=0.01)
    assert row.noise_uv == pytest.approx(20.35, abs=0.01)
    assert row.load_min_ohm < row.load_max_ohm


def test_targets_hand_calculation_in_either_order():
    print("design: targets from two made-up corners")
    first = design.CornerRow(EVERY["ss_cold"], 11e-12, {}, {"vc_min": 40e3, "vc_5mhz": 5.8e3, "vdd": 2.9e3},
                             {}, {}, 0.05)
    second = design.CornerRow(EVERY["ff_cold"], 9e-12, {}, {"vc_min": 10e3, "vc_5mhz": 7.0e3, "vdd": 1.2e3},
                              {}, {}, 0.1)
    for rows in ({"ss_cold": first, "ff_cold": second}, {"ff_cold": second, "ss_cold": first}):
        found = {name: target.value for name, target in design.targets(rows, LIMIT).items()}
        assert found["x_load_min_ohm"] == pytest.approx(600.0)
        assert found["x_load_max_ohm"] == pytest.approx(20000.0)
        assert found["alpha_beta_gamma_tolerance_pct"] == pytest.approx(0.5)
        assert found["r_x_6mhz_max_ohm"] == pytest.approx(43.5)
        # 7000 ohm / (2 x 0.023293) and 40000 ohm / (2 x 0.023293)
        assert found["r_zn_min_ohm"] == pytest.approx(150259.8, abs=0.5)
        assert found["r_zn_vc_min_ohm"] == pytest.approx(858627.3, abs=0.5)
        assert found["gamma_min"] == pytest.approx(0.949511, abs=1e-6)
        assert found["supply_ua"] == pytest.approx(1210.0)
        assert found["supply_margin_ua"] == pytest.approx(290.0)
        assert found["supply_margin_pct"] == pytest.approx(19.333, abs=1e-3)
        # 7.5 mV / 20 kohm and 14 mV / 600 ohm
        assert found["error_current_max_ua"] == pytest.approx(0.375)
        assert found["servo_current_ua"] == pytest.approx(23.333, abs=1e-3)


def test_assemble_follows_the_rules_on_made_up_data():
    print("design: the whole design on made-up data")
    found = synthetic_design()
    allowed = [row for row in found.trade if row.allowed]
    assert found.c_pf == min(row.c_pf for row in allowed)
    chosen = next(row for row in found.trade if row.c_pf == found.c_pf)
    assert found.vc_min == chosen.vc_min
    assert found.size.w_um == chosen.w_um
    assert found.size.l_um == 2.0
    assert set(found.rows) == set(WORLD)
    for row in found.rows.values():
        assert row.f0_hz("vdd") >= 6.9e6
        assert row.f0_hz("vc_min") <= 3.8e6
        assert row.f0_hz("vc_5mhz") == pytest.approx(5e6, rel=1e-6)
        assert row.overdrive > 0
    # equation (3) holds exactly on this data
    assert found.agreement[1] < 0.01


def test_assemble_fails_when_a_corner_leaves_inversion():
    print("design: a slow cold corner with Vth above VC_MIN")
    parameters = dict(WORLD)
    # a soft 100 mV tail keeps R_M/2 within the C rule just below Vth, so the inversion check must catch it
    parameters["ss_cold"] = (118e-6, 1.05)
    with pytest.raises(design.InversionError, match="ss_cold"):
        synthetic_design(parameters, tails={"ss_cold": 0.1})
    parameters["ss_cold"] = (118e-6, 1.03)
    assert synthetic_design(parameters, tails={"ss_cold": 0.1}).rows["ss_cold"].overdrive > 0
