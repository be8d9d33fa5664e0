"""Tests of the tuning network testbench"""

import math

import numpy as np
import pytest

from sizing import corners, f0, network, spice

# hand figures of the tt point, W/L = 11/2 in 2 fingers, VC = AGND + 1.30 V, C = 10 pF
R_M_OHM = 5180.434
C_F = 10.000832e-12
HAND_F0_HZ = 6.14395e6

# cap_cmim at cap_typ, 1.5 fF/um2 and 40 aF/um of perimeter
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIZING_RUNS", str(tmp_path))


def typical():
    (corner,) = [corner for corner in corners.every() if corner.name == "tt"]
    return corner


def test_node_equation_at_zn():
    print("node equation at ZN for both signs of the Zn copy")
    r_m, c = 5e3, 10e-12
    a = 2 / (r_m * c)
    for copy_sign, pole in ((1, -a), (-1, a)):
        # XN delivers -2 (v_in + v_zn)/R_M into R_M and the copy injects copy_sign times that into ZN:
        # s C (v_in - v_zn) - copy_sign 2 (v_in + v_zn)/R_M = 0
        def transfer(s):
            return (s * c - copy_sign * 2 / r_m) / (s * c + copy_sign * 2 / r_m)

        assert abs(1 / transfer(pole * (1 + 1e-9))) < 1e-6
        if copy_sign == 1:
            for s in (1j * a / 10, 1j * a, 1j * a * 10):
                assert transfer(s) == pytest.approx((s - a) / (s + a), rel=1e-12)
    print("the copy in the same direction as the XN current gives the pole at -2/(R_M C)")


def test_capacitor_units():
    print("MIM units for 10 pF, 20 pF and the size limits")
    unit = network.capacitor(10.0)
    assert (unit.count, unit.side_um) == (2, pytest.approx(57.68))
    by_hand = 2 * (AREA_F_PER_UM2 * 57.68**2 + PERIMETER_F_PER_UM * 4 * 57.68)
    assert unit.typical_f == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert abs(by_hand / 10e-12 - 1) < 0.005

    # one 75 um unit holds 8.4495 pF, so 8.46 pF needs two
    assert network.capacitor(8.4495).count == 1
    assert network.capacitor(8.46).count == 2
    assert network.capacitor(20.0).count == 3

    # MIM.f needs 1.3 um2, so a 1.140 um square fails and a 1.145 um square passes
    smallest = AREA_F_PER_UM2 * 1.145**2 + PERIMETER_F_PER_UM * 4 * 1.145
    assert network.capacitor(smallest * 1e12).side_um == pytest.approx(1.145)
    too_small = AREA_F_PER_UM2 * 1.140**2 + PERIMETER_F_PER_UM * 4 * 1.140
    with pytest.raises(ValueError, match="outside"):
        network.capacitor(too_small * 1e12)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            network.capacitor(bad)


def test_pole_core_array():
    print("the pole core's 4 x 4 array for 10 pF, and arrays the rules refuse")
    unit = network.array(10.0)
    assert (unit.rows, unit.columns, unit.count) == (4, 4, 16)
    assert unit.unit_um == 20.36
    by_hand = 16 * (AREA_F_PER_UM2 * 20.36**2 + PERIMETER_F_PER_UM * 4 * 20.36)
    assert unit.typical_f == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert abs(by_hand / 10e-12 - 1) < 0.005

    # one grid step either side of 20.36 um is further from 10 pF
    for side in (20.355, 20.365):
        other = 16 * (AREA_F_PER_UM2 * side**2 + PERIMETER_F_PER_UM * 4 * side)
        assert abs(other - 10e-12) > abs(by_hand - 10e-12)

    # MIM.g allows 5625 um2, so one 75 um unit holds 8.4495 pF and 8.46 pF is refused
    assert network.array(8.4495, 1, 1).unit_um == 75.0
    with pytest.raises(ValueError, match="outside"):
        network.array(8.46, 1, 1)
    with pytest.raises(ValueError, match="outside"):
        network.array(10.0, 1, 1)

    # arrays that are not square or empty
    for rows, columns in ((4, 3), (3, 4), (0, 0), (-4, -4), (4.0, 4.0), (True, True)):
        with pytest.raises(ValueError):
            network.array(10.0, rows, columns)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            network.array(bad)


def test_kit_terms_missing_or_garbled(tmp_path):
    print("cap_cmim terms from the kit, from an empty folder and from garbled files")
    assert network.mim_terms() == (AREA_F_PER_UM2, PERIMETER_F_PER_UM)
    with pytest.raises(OSError):
        network.mim_terms(tmp_path)
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = \n.ENDL cap_typ\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW=40E-18)\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        network.mim_terms(tmp_path)


def test_capacitance_follows_the_corner():
    print("C of 10 pF at tt and at ss hot, whose cap_wcs is 1.1 times the area term")
    (hot,) = [corner for corner in corners.every() if corner.name == "ss_hot"]
    at_typical = network.capacitance(typical(), 10.0)
    at_hot = network.capacitance(hot, 10.0)
    print(f"C = {at_typical * 1e12:.4f} pF at tt, {at_hot * 1e12:.4f} pF at ss hot")
    assert at_typical == pytest.approx(C_F, rel=1e-4, abs=0)
    area_part = 16 * AREA_F_PER_UM2 * 20.36**2
    assert at_hot == pytest.approx((1.1 * area_part + (C_F - area_part)), rel=0.001, abs=0)


def test_deck_devices():
    print("device lines of the deck")
    text = network.deck(typical(), 11, 2, 2, 1.30, 10.0)
    lines = text.splitlines()
    assert lines[0].startswith("Tuning network")
    assert "XRM xp vc xn 0 sg13_hv_nmos w=11u l=2u ng=2" in lines
    for i in range(1, 17):
        assert lines.count(f"XC{i} zn in cap_cmim w=20.360u l=20.360u") == 1
    assert not any(line.startswith("XC17") for line in lines)
    assert not any(" m=" in line for line in lines)
    assert "ac dec 60 1000 2e+08" in lines


def test_hand_point_at_tt():
    print("tt, W/L = 11/2, 2 fingers, VC = AGND + 1.30 V, C = 10 pF")
    result = network.simulate(typical(), 11, 2, 2, 1.30, 10.0)
    print(f"R_M = {result.r_m_ohm:.1f} ohm, C = {result.c_f * 1e12:.4f} pF, f0 = {result.f0_hz / 1e6:.4f} MHz, "
          f"2/(2 pi R_M C) = {result.expected_hz / 1e6:.4f} MHz, error {result.error_pct:+.3f} %, "
          f"{result.seconds:.2f} s")

    # the figure from the numbers above
    worked = 2 / (2 * math.pi * R_M_OHM * C_F)
    assert worked == pytest.approx(HAND_F0_HZ, rel=1e-4)

    assert result.r_m_ohm == pytest.approx(R_M_OHM, rel=1e-4)
    assert result.c_f == pytest.approx(C_F, rel=1e-4, abs=0)
    assert result.vth_v == pytest.approx(0.97, abs=0.01)
    assert result.expected_hz == pytest.approx(HAND_F0_HZ, rel=1e-4)
    assert result.f0_hz == pytest.approx(HAND_F0_HZ, rel=0.001)
    assert result.error_pct == pytest.approx((result.f0_hz / HAND_F0_HZ - 1) * 100, abs=0.01)


def test_all_pass_shape():
    print("magnitude and phase of the network at the tt point")
    _, frequencies, response = network.run_deck(network.deck(typical(), 11, 2, 2, 1.30, 10.0))
    assert np.all(np.abs(np.abs(response) - 1) < 0.01)
    phase = np.degrees(np.unwrap(np.angle(response)))
    assert abs(math.remainder(phase[0] - 180, 360)) < 1
    assert phase[-1] - phase[0] < -170


def test_reversed_copy_gives_no_f0():
    print("Zn copy reversed")
    _, frequencies, response = network.run_deck(
        network.deck(typical(), 11, 2, 2, 1.30, 10.0, reverse_copy=True))

    # T = (s + a)/(s - a), so the phase rises from 180 to 360 degrees
    phase = np.degrees(np.unwrap(np.angle(response)))
    assert abs(math.remainder(phase[0] - 180, 360)) < 1
    assert phase[-1] - phase[0] > 170

    with pytest.raises(f0.MeasurementError, match="never falls"):
        f0.measure(frequencies, response)


def test_unknown_process_raises():
    print("corner with the process nokit")
    corner = corners.Corner("nokit", "nokit", 3.3, 27, "typ", "typ")
    with pytest.raises(spice.SimulationError):
        network.simulate(corner, 11, 2, 2, 1.30, 10.0)


def test_operating_point_limits():
    print("ZN and R_M offsets of 0.9 mV pass and 1.1 mV fail, either sign")
    good = {"zn_offset_v": 0.0, "rm_offset_v": 0.0, "r_m_ohm": R_M_OHM}
    network.check_operating_point(good)
    for name in ("zn_offset_v", "rm_offset_v"):
        for sign in (1, -1):
            network.check_operating_point(dict(good, **{name: sign * 0.9e-3}))
            with pytest.raises(spice.SimulationError, match=name):
                network.check_operating_point(dict(good, **{name: sign * 1.1e-3}))
    for r_m in (0.0, -R_M_OHM, float("inf"), float("nan")):
        with pytest.raises(spice.SimulationError, match="R_M"):
            network.check_operating_point(dict(good, r_m_ohm=r_m))


def test_bad_device_raises():
    print("zero width, negative length and bad finger counts")
    for w_um, l_um, fingers in ((0, 2, 2), (11, -2, 2), (11, 2, 0), (11, 2, 1.5)):
        with pytest.raises(ValueError):
            network.deck(typical(), w_um, l_um, fingers, 1.30, 10.0)


def core_netlist(folder, device="XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2", count=16):
    lines = [".subckt core IN ZN XP XN VC VSS", device]
    lines += [f"XC{i + 1} ZN IN cap_cmim w=20.36u l=20.36u" for i in range(count)]
    path = folder / "core.spice"
    path.write_text("\n".join(lines + [".ends core"]) + "\n")
    return path


def test_core_deck_matches_the_plain_network(tmp_path):
    print("a pole core netlist at the tt point against the plain deck's hand figures")
    path = core_netlist(tmp_path)
    text = network.core_deck(typical(), path, "core", 1.30)
    assert f".include {path.resolve()}" in text.splitlines()
    assert "XCORE in zn xp xn vc 0 core" in text.splitlines()
    result = network.simulate_core(typical(), path, "core", 1.30, C_F)
    print(f"R_M = {result.r_m_ohm:.1f} ohm, f0 = {result.f0_hz / 1e6:.4f} MHz, error {result.error_pct:+.3f} %")
    assert result.r_m_ohm == pytest.approx(R_M_OHM, rel=1e-4)
    assert result.expected_hz == pytest.approx(HAND_F0_HZ, rel=1e-4)
    assert result.f0_hz == pytest.approx(HAND_F0_HZ, rel=0.001)
    assert result.operating_point["vc_v"] == pytest.approx(1.65 + 1.30, abs=1e-6)


def test_core_resistance_follows_the_device(tmp_path):
    print("R_M of a core with twice the width, and of a core whose device misses XN")
    point = {"in_v": 1.65, "zn_v": 1.65, "xp_v": 1.65, "xn_v": 1.65, "vc_v": 2.95}
    wide = core_netlist(tmp_path, "XRM XP VC XN VSS sg13_hv_nmos w=22u l=2u ng=4")
    assert network.core_resistance(typical(), wide, "core", point) == pytest.approx(R_M_OHM / 2, rel=0.01)
    open_device = core_netlist(tmp_path, "XRM XP VC NC VSS sg13_hv_nmos w=11u l=2u ng=2")
    with pytest.raises(spice.SimulationError):
        network.core_resistance(typical(), open_device, "core", point)


def test_core_refuses_no_capacitance_and_an_offset(tmp_path):
    print("a core with C = 0 given, and a core whose device sits on ZN, which offsets the operating point")
    path = core_netlist(tmp_path)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            network.simulate_core(typical(), path, "core", 1.30, bad)
    leaky = core_netlist(tmp_path, "XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2\nRLEAK ZN VSS 1meg")
    with pytest.raises(spice.SimulationError, match="zn_offset_v"):
        network.simulate_core(typical(), leaky, "core", 1.30, C_F)
