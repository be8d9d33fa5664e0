"""Tests of the triode device data"""

import math
import pathlib

import numpy as np
import pytest

from sizing import corners, device, spice

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "sizing"
SIZES = [device.Size(11.0, 2.0, 2), device.Size(5.5, 2.0, 2)]
DRIVES = [1.0, 1.2, 1.65]


def tt():
    return corners.read()[0]


def test_grid_runs_from_0p90_to_half_vdd_in_5_mv_steps():
    print("device: grid at 2.97 V, 3.3 V and 3.63 V")
    for vdd, count in ((2.97, 118), (3.3, 151), (3.63, 184)):
        points = device.grid(vdd)
        assert len(points) == count
        assert points[0] == pytest.approx(0.90)
        assert points[-1] == pytest.approx(vdd / 2)
        assert np.allclose(np.diff(points), 0.005)


def test_deck_biases_every_device_at_agnd_with_bulk_at_ground():
    print("device: deck lines")
    text = device.deck(tt(), SIZES, DRIVES)
    assert text.splitlines()[0].startswith("* ")
    assert ".lib cornerMOShv.lib mos_tt" in text
    assert "vagnd agnd 0 {agnd}" in text
    assert "vg2 g2 0 {agnd+1.2000}" in text
    assert "x2 agnd g2 agnd 0 sg13_hv_nmos w=11u l=2u ng=2" in text
    assert "x6 agnd g6 agnd 0 sg13_hv_nmos w=5.5u l=2u ng=2" in text
    assert "x7 " not in text
    assert "print @n.x6.nsg13_hv_nmos[gds] @n.x6.nsg13_hv_nmos[vth]" in text


def test_recorded_output_gives_the_printed_values():
    print("device: parse a recorded ngspice output")
    tables = device.parse((CASES / "device_tt.out").read_text(), tt(), SIZES, DRIVES)
    wide, narrow = tables[SIZES[0]], tables[SIZES[1]]
    assert wide.resistance(1.2) == pytest.approx(1 / 1.253426e-04, rel=1e-12)
    assert wide.threshold(1.2) == pytest.approx(0.9704890, rel=1e-12)
    assert narrow.resistance(1.0) == pytest.approx(1 / 1.130513e-05, rel=1e-12)
    assert narrow.threshold(1.65) == pytest.approx(0.9741411, rel=1e-12)


def test_garbled_value_fails():
    print("device: a garbled value")
    with pytest.raises(spice.SimulationError, match="x5"):
        device.parse((CASES / "device_garbled.out").read_text(), tt(), SIZES, DRIVES)


def test_missing_value_fails():
    print("device: a missing value")
    with pytest.raises(spice.SimulationError, match="x4"):
        device.parse((CASES / "device_missing.out").read_text(), tt(), SIZES, DRIVES)


def test_empty_output_fails():
    print("device: an empty output")
    with pytest.raises(spice.SimulationError):
        device.parse("", tt(), SIZES, DRIVES)


def test_zero_or_rising_resistance_fails():
    print("device: gds not positive, R_M rising with VC")
    with pytest.raises(device.DeviceDataError, match="positive"):
        device.Table("tt", SIZES[0], [1.0, 1.1, 1.2], [1e-5, 0.0, 3e-5], [0.9, 0.9, 0.9])
    with pytest.raises(device.DeviceDataError, match="does not fall"):
        device.Table("tt", SIZES[0], [1.0, 1.1, 1.2], [1e-5, 3e-5, 2e-5], [0.9, 0.9, 0.9])
    with pytest.raises(device.DeviceDataError, match="not finite"):
        device.Table("tt", SIZES[0], [1.0, 1.1, 1.2], [1e-5, 2e-5, 3e-5], [0.9, math.nan, 0.9])


def test_interpolation_is_in_log_r():
    print("device: R_M between grid points")
    # 1 kohm and 4 kohm give 2 kohm halfway, the geometric mean
    table = device.Table("tt", SIZES[0], [1.0, 1.1], [2.5e-4, 1e-3], [0.9, 0.92])
    assert table.resistance(1.05) == pytest.approx(2000.0, rel=1e-12)
    assert table.threshold(1.05) == pytest.approx(0.91)
    assert table.gate_drive_for(2000.0) == pytest.approx(1.05, abs=1e-12)


def test_outside_the_grid_fails():
    print("device: R_M or VC outside the grid")
    table = device.Table("tt", SIZES[0], [1.0, 1.1], [2.5e-4, 1e-3], [0.9, 0.92])
    with pytest.raises(device.DeviceDataError, match="outside"):
        table.gate_drive_for(999.0)
    with pytest.raises(device.DeviceDataError, match="outside"):
        table.gate_drive_for(4001.0)
    with pytest.raises(device.DeviceDataError, match="outside"):
        table.resistance(1.1001)
    with pytest.raises(device.DeviceDataError, match="outside"):
        table.threshold(0.9999)


def test_kit_device_gives_falling_r_m():
    print("device: one deck at tt with the kit")
    tables = device.measure(tt(), SIZES[:1], [1.0, 1.2, 1.65])
    table = tables[SIZES[0]]
    assert np.all(np.diff(table.log_resistance) < 0)
    # the recorded run of the same deck
    assert table.resistance(1.2) == pytest.approx(1 / 1.253426e-04, rel=1e-5)
