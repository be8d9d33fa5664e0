"""Tests of the f0 measurement"""

import math
import pathlib

import numpy as np
import pytest

from sizing import f0, spice

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "sizing"

# pole of the case decks, 1/(1 kohm x 100 pF)
A_RAD_S = 1e7
F0_HZ = A_RAD_S / (2 * math.pi)


def run_case(name, tmp_path, edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = edit(text)
    spice.run(text, "allpass", keep=True, runs=tmp_path)
    (folder,) = [path for path in tmp_path.iterdir() if path.is_dir()]
    return folder / "allpass.raw"


def sweep(points_per_decade=60, start=1e3, stop=200e6):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def inverting(frequencies, a=A_RAD_S):
    s = 2j * math.pi * frequencies
    return (s - a) / (s + a)


def noninverting(frequencies, a=A_RAD_S):
    s = 2j * math.pi * frequencies
    return (a - s) / (s + a)


@pytest.mark.parametrize("name, low_phase", [("allpass_inverting.cir", 180.0), ("allpass_noninverting.cir", 0.0)])
def test_ideal_decks_in_ngspice(name, low_phase, tmp_path):
    print(f"running {name}")
    frequencies, response = f0.read_ac(run_case(name, tmp_path))

    # confirm the sign of the deck
    start = math.degrees(np.angle(response[0]))
    assert abs(math.remainder(start - low_phase, 360)) < 1

    measured = f0.measure(frequencies, response)
    print(f"{name}: f0 = {measured:.1f} Hz against {F0_HZ:.1f} Hz")
    assert measured == pytest.approx(F0_HZ, rel=0.005)


@pytest.mark.parametrize("shape", [inverting, noninverting])
@pytest.mark.parametrize("points_per_decade", [60, 10])
def test_analytic_response(shape, points_per_decade):
    print(f"analytic {shape.__name__}, {points_per_decade} points per decade")
    frequencies = sweep(points_per_decade)
    measured = f0.measure(frequencies, shape(frequencies))
    assert measured == pytest.approx(F0_HZ, rel=0.001)


@pytest.mark.parametrize("shape", [inverting, noninverting])
def test_sweep_starting_near_f0(shape):
    print(f"analytic {shape.__name__} from f0/20, where the first point lags by 5.7 degrees")
    frequencies = sweep(60, F0_HZ / 20, 200e6)
    measured = f0.measure(frequencies, shape(frequencies))
    assert measured == pytest.approx(F0_HZ, rel=0.001)


def test_both_signs_agree():
    print("both signs on an uneven sweep")
    frequencies = sweep(23, 1.7e3, 90e6)
    first = f0.measure(frequencies, inverting(frequencies))
    second = f0.measure(frequencies, noninverting(frequencies))
    assert first == pytest.approx(second, rel=1e-9)


def test_sweep_stopping_below_f0_raises():
    print("sweep that stops at f0/2")
    frequencies = sweep(60, 1e3, F0_HZ / 2)
    with pytest.raises(f0.MeasurementError, match="never falls"):
        f0.measure(frequencies, inverting(frequencies))


def test_sweep_starting_above_f0_raises():
    print("sweep that starts at 2 f0")
    frequencies = sweep(60, 2 * F0_HZ, 200e6)
    with pytest.raises(f0.MeasurementError):
        f0.measure(frequencies, inverting(frequencies))


@pytest.mark.parametrize("sign", [1, -1])
def test_rising_phase_is_not_f0(sign):
    print(f"right-half-plane pole, sign {sign}")
    frequencies = sweep()
    s = 2j * math.pi * frequencies
    response = sign * (s + A_RAD_S) / (A_RAD_S - s)

    # show that the phase passes through +90 or -90 degrees on its way up
    shift = np.degrees(np.unwrap(np.angle(response)))
    shift = shift - shift[0]
    assert shift[-1] > 170

    with pytest.raises(f0.MeasurementError, match="never falls"):
        f0.measure(frequencies, response)


def test_falling_crossing_after_a_rise_is_taken():
    print("phase that rises first and falls later")
    frequencies = sweep()
    s = 2j * math.pi * frequencies
    lead = (s + A_RAD_S / 100) / (s + A_RAD_S / 10)
    lag = (A_RAD_S - s) / (A_RAD_S + s)
    response = lead * lag * lag
    measured = f0.measure(frequencies, response)
    assert F0_HZ / 10 < measured < F0_HZ


def test_sweep_checks():
    frequencies = sweep()
    response = inverting(frequencies)

    print("decreasing, repeated and non-positive frequencies")
    with pytest.raises(f0.MeasurementError, match="increasing"):
        f0.measure(frequencies[::-1], response[::-1])
    repeated = frequencies.copy()
    repeated[100] = repeated[99]
    with pytest.raises(f0.MeasurementError, match="increasing"):
        f0.measure(repeated, response)
    with pytest.raises(f0.MeasurementError, match="increasing"):
        f0.measure(np.concatenate(([0.0], frequencies)), np.concatenate(([-1.0 + 0j], response)))

    print("NaN in frequency and in response")
    spoiled = response.copy()
    spoiled[200] = complex("nan")
    with pytest.raises(f0.MeasurementError, match="NaN"):
        f0.measure(frequencies, spoiled)
    spoiled = frequencies.copy()
    spoiled[5] = float("nan")
    with pytest.raises(f0.MeasurementError, match="NaN"):
        f0.measure(spoiled, response)

    print("unequal lengths")
    with pytest.raises(f0.MeasurementError, match="shape"):
        f0.measure(frequencies, response[:-1])


def test_point_count_limit():
    print("four points fail, five pass")
    frequencies = np.array([0.001, 0.01, 0.5, 1.5, 6.0]) * F0_HZ
    response = inverting(frequencies)
    assert f0.measure(frequencies, response) == pytest.approx(F0_HZ, rel=0.05)
    with pytest.raises(f0.MeasurementError, match="fewer"):
        f0.measure(frequencies[:-1], response[:-1])


@pytest.mark.parametrize("base", [0.0, 180.0])
@pytest.mark.parametrize("side", [1, -1])
def test_low_phase_limit(base, side):
    print(f"low-frequency phase {base} degrees offset by 9.5 and 10.5 degrees, side {side}")
    frequencies = sweep()
    response = inverting(frequencies) * np.exp(1j * math.radians(base + 180.0))
    inside = response * np.exp(1j * math.radians(side * 9.5))
    outside = response * np.exp(1j * math.radians(side * 10.5))

    # the shift is taken from 0 or 180 degrees, so the offset moves the crossing to 2 atan(w/a) = 90 + offset
    moved = F0_HZ * math.tan(math.radians((90.0 + side * 9.5) / 2))
    assert f0.measure(frequencies, inside) == pytest.approx(moved, rel=0.001)
    with pytest.raises(f0.MeasurementError, match="neither near 0 nor near 180"):
        f0.measure(frequencies, outside)


def test_low_phase_of_90_degrees_raises():
    print("low-frequency phase of 90 degrees")
    frequencies = sweep()
    with pytest.raises(f0.MeasurementError, match="neither"):
        f0.measure(frequencies, 1j * inverting(frequencies))


@pytest.mark.parametrize("expected", [5e6, 1.234e3])
def test_agreement_limits(expected):
    print(f"agreement at 10.05 % and 9.95 % either side of {expected} Hz")
    for error in (10.05, -10.05):
        found, passed = f0.agreement(expected * (1 + error / 100), expected)
        assert found == pytest.approx(error, abs=1e-9)
        assert not passed
    for error in (9.95, -9.95):
        found, passed = f0.agreement(expected * (1 + error / 100), expected)
        assert found == pytest.approx(error, abs=1e-9)
        assert passed


def test_agreement_other_limit():
    print("agreement against a 1 % limit")
    assert f0.agreement(1.0105, 1.0, limit_pct=1.0)[1] is False
    assert f0.agreement(0.9905, 1.0, limit_pct=1.0)[1] is True


@pytest.mark.parametrize("measured, expected, limit", [
    (0.0, 5e6, 10.0), (-5e6, 5e6, 10.0), (5e6, 0.0, 10.0), (5e6, -1.0, 10.0),
    (float("nan"), 5e6, 10.0), (5e6, float("inf"), 10.0), (5e6, 5e6, 0.0), (5e6, 5e6, float("nan")),
    ("5e6", 5e6, 10.0),
])
def test_agreement_refuses_bad_input(measured, expected, limit):
    print(f"agreement of {measured!r} against {expected!r} with limit {limit!r}")
    with pytest.raises(f0.MeasurementError):
        f0.agreement(measured, expected, limit)


def test_read_ac_gives_the_deck_response(tmp_path):
    print("reading the inverting deck's raw file")
    path = run_case("allpass_inverting.cir", tmp_path)
    frequencies, response = f0.read_ac(path)
    assert len(frequencies) == 319
    assert frequencies[0] == pytest.approx(1e3)
    assert np.allclose(response, inverting(frequencies), atol=1e-9)

    # read the same file from its bytes
    again, response_again = f0.read_ac(path.read_bytes())
    assert np.array_equal(again, frequencies) and np.array_equal(response_again, response)

    print("reading the deck's ASCII raw file from its text")
    path = run_case("allpass_inverting.cir", tmp_path / "ascii",
                    lambda text: text.replace("set filetype=binary", "set filetype=ascii"))
    text = path.read_text()
    assert text.splitlines()[11] == "Values:"
    again, response_again = f0.read_ac(text)
    assert np.allclose(again, frequencies, rtol=1e-12) and np.allclose(response_again, response, atol=1e-12)


def test_read_ac_refuses_bad_files(tmp_path):
    good = run_case("allpass_inverting.cir", tmp_path / "run")
    data = good.read_bytes()

    print("missing raw file")
    with pytest.raises(f0.MeasurementError, match="no raw file"):
        f0.read_ac(tmp_path / "absent.raw")

    print("empty raw file")
    blank = tmp_path / "blank.raw"
    blank.write_bytes(b"")
    with pytest.raises(f0.MeasurementError, match="is empty"):
        f0.read_ac(blank)

    print("truncated raw files")
    binary = data.index(b"Binary:\n") + len(b"Binary:\n")
    for size in (len(data) - 8, (binary + len(data)) // 2, binary, binary // 2):
        cut = tmp_path / f"cut{size}.raw"
        cut.write_bytes(data[:size])
        with pytest.raises(f0.MeasurementError):
            f0.read_ac(cut)

    print("garbled header")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data[:40] + bytes(range(256)) * 2 + data[600:])
    with pytest.raises(f0.MeasurementError):
        f0.read_ac(garbled)

    print("text that is no raw file")
    with pytest.raises(f0.MeasurementError):
        f0.read_ac(b"r_m_ohm = 5.18e3\nvth_v = 0.97\n" * 20)


def test_read_ac_refuses_missing_and_real_vectors(tmp_path):
    print("raw file without v(in)")
    path = run_case("allpass_inverting.cir", tmp_path / "one",
                    lambda text: text.replace("write allpass.raw v(out) v(in)", "write allpass.raw v(out)"))
    with pytest.raises(f0.MeasurementError, match="has no v\\(in\\)"):
        f0.read_ac(path)

    print("raw file of a noise analysis, real vectors on a frequency axis")
    path = run_case("allpass_inverting.cir", tmp_path / "noise",
                    lambda text: text.replace(
                        "ac dec 60 1k 200meg\nwrite allpass.raw v(out) v(in)",
                        "noise v(out) VIN dec 10 1k 1meg\nsetplot noise1\n"
                        "write allpass.raw onoise_spectrum inoise_spectrum"))
    with pytest.raises(f0.MeasurementError, match="not complex"):
        f0.read_ac(path, "onoise_spectrum", "inoise_spectrum")

    print("raw file of a DC sweep")
    path = run_case("allpass_inverting.cir", tmp_path / "two",
                    lambda text: text.replace("ac dec 60 1k 200meg", "dc VIN 0.1 1 0.1"))
    with pytest.raises(f0.MeasurementError):
        f0.read_ac(path)
