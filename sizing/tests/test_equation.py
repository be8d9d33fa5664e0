"""Tests of equation (3)"""

import numpy as np
import pytest

from sizing import corners, device, equation

SIZE = device.Size(11.0, 2.0, 2)


def exact_table(mu_cox, vth, start=1.05, stop=1.65, corner=None):
    """A table that follows equation (3) exactly, with the .op Vth equal to the true one."""
    drives = np.round(np.arange(start, stop + 1e-9, 0.005), 6)
    gds = mu_cox * SIZE.ratio * (drives - vth)
    return device.Table(corner or corners.read()[0], SIZE, drives, gds, np.full(len(drives), vth))


def test_hand_calculation_at_one_point():
    print("equation: 1/(100 uA/V2 x 5.5 x (1.485 V - 0.93 V)) = 3276.0 ohm")
    assert equation.resistance(100e-6, 5.5, 1.485, 0.93) == pytest.approx(3276.0, abs=0.01)


def test_hand_calculation_from_a_recorded_op_point():
    print("equation: mu_n Cox from gds = 125.3426 uS, Vth = 0.970489 V at VC - AGND = 1.2 V, W/L = 5.5")
    # 125.3426e-6 / (5.5 x 0.229511) = 99.296 uA/V2
    mu_cox = equation.mobility(1.253426e-04, 5.5, 1.2, 0.9704890)
    assert mu_cox == pytest.approx(99.296e-6, rel=1e-4)
    assert equation.resistance(mu_cox, 5.5, 1.2, 0.9704890) == pytest.approx(7978.13, abs=0.01)


def test_no_overdrive_fails():
    print("equation: zero and negative overdrive")
    with pytest.raises(equation.EquationError):
        equation.resistance(100e-6, 5.5, 0.93, 0.93)
    with pytest.raises(equation.EquationError):
        equation.resistance(100e-6, 5.5, 0.92, 0.93)
    with pytest.raises(equation.EquationError):
        equation.mobility(1e-4, 5.5, 0.93, 0.93)
    assert equation.resistance(100e-6, 5.5, 0.9301, 0.93) > 0


def test_fits_recover_exact_parameters():
    print("equation: both fits on exact equation (3) data")
    table = exact_table(120e-6, 1.0)
    drives = table.gate_drive
    resistances = np.exp(table.log_resistance)
    for fit in (equation.fit_least_squares, equation.fit_minimax):
        mu_cox, vth = fit(drives, resistances, SIZE.ratio)
        assert mu_cox == pytest.approx(120e-6, rel=1e-4)
        assert vth == pytest.approx(1.0, abs=1e-5)


def test_minimax_and_least_squares_each_win_their_own_measure():
    print("equation: minimax has the smaller largest error, least squares the smaller sum")
    drives = np.linspace(1.06, 1.65, 60)
    # a conductance that grows faster than equation (3) allows
    resistances = 1 / (100e-6 * SIZE.ratio * (drives - 1.0) ** 1.3)
    errors = {}
    for name, fit in (("least_squares", equation.fit_least_squares), ("minimax", equation.fit_minimax)):
        mu_cox, vth = fit(drives, resistances, SIZE.ratio)
        log_error = np.log(1 / (mu_cox * SIZE.ratio * (drives - vth))) - np.log(resistances)
        errors[name] = (np.abs(log_error).max(), np.sum(log_error ** 2))
    assert errors["minimax"][0] < errors["least_squares"][0]
    assert errors["least_squares"][1] < errors["minimax"][1]


def test_attempts_on_exact_data_agree():
    print("equation: three attempts on exact data")
    table = exact_table(120e-6, 1.0)
    settings = {"vc_min": 1.06, "vc_5mhz": 1.25, "vdd": 1.65}
    found = equation.attempts(table, settings)
    assert [attempt.name for attempt in found] == ["op", "least_squares", "minimax"]
    for attempt in found:
        assert attempt.worst_pct < 0.01
    name, worst, _ = equation.agreement(found)
    assert worst < 0.01


def test_op_attempt_does_not_count_its_fit_point():
    print("equation: the fit point of the first attempt does not count")
    drives = np.round(np.arange(1.05, 1.65 + 1e-9, 0.005), 6)
    # equation (3) with a mu_n Cox that rises with the gate drive
    gds = 100e-6 * (1 + 0.5 * (drives - 1.05)) * SIZE.ratio * (drives - 1.0)
    table = device.Table(corners.read()[0], SIZE, drives, gds, np.full(len(drives), 1.0))
    found = equation.attempts(table, {"vc_min": 1.06, "vc_5mhz": 1.25, "vdd": 1.65})[0]
    by_setting = {point.setting: point for point in found.points}
    assert by_setting["vc_5mhz"].error_pct == pytest.approx(0.0, abs=1e-9)
    assert not by_setting["vc_5mhz"].counted
    assert by_setting["vc_min"].counted and by_setting["vdd"].counted
    # 1 + 0.5 x 0.2 = 1.1 at the fit point and 1 + 0.5 x 0.6 = 1.3 at VDD, so R from equation (3) is 1.3/1.1 of 1/gds
    assert by_setting["vdd"].error_pct == pytest.approx(100 * (1.3 / 1.1 - 1), rel=1e-6)
    assert found.worst_pct == pytest.approx(abs(by_setting["vdd"].error_pct))


def test_agreement_takes_the_attempt_with_the_smallest_worst_error():
    print("equation: the best attempt, unequal figures in both orders")

    def attempt(name, corner, error):
        point = equation.Point("vdd", 1.65, 1000.0, 1000.0 * (1 + error / 100), True)
        return equation.Attempt(name, corner, 1e-4, 1.0, [point])

    first = [attempt("op", "tt", 3.0), attempt("minimax", "tt", 2.0),
             attempt("op", "ss_cold", 4.0), attempt("minimax", "ss_cold", 12.0)]
    assert equation.agreement(first)[:2] == ("op", pytest.approx(4.0))
    assert equation.agreement(list(reversed(first)))[:2] == ("op", pytest.approx(4.0))
    second = [attempt("op", "tt", 11.0), attempt("minimax", "tt", -10.5), attempt("op", "ss_cold", 1.0)]
    assert equation.agreement(second)[:2] == ("minimax", pytest.approx(10.5))
    assert equation.agreement(list(reversed(second)))[:2] == ("minimax", pytest.approx(10.5))
