"""All-pass f0 measurement"""

import math
import os
import pathlib
import tempfile

import numpy as np
from spicelib import RawRead

MINIMUM_POINTS = 5
LOW_PHASE_TOLERANCE_DEG = 10.0
CROSSING_DEG = -90.0


class MeasurementError(ValueError):
    pass


def measure(frequencies, response):
    """Return f0 in Hz, where the phase of OUT/IN falls 90 degrees below its DC value of 0 or 180 degrees."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)

    # check the sweep
    if frequencies.ndim != 1 or response.shape != frequencies.shape:
        raise MeasurementError(f"frequencies {frequencies.shape} and response {response.shape} differ in shape")
    if len(frequencies) < MINIMUM_POINTS:
        raise MeasurementError(f"the sweep holds {len(frequencies)} points, fewer than {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise MeasurementError("the sweep holds NaN or infinite values")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the frequencies are not positive and strictly increasing")
    if np.any(response == 0):
        raise MeasurementError("the response is zero at some frequency, so its phase is undefined")

    # check the low-frequency phase
    phase = np.degrees(np.unwrap(np.angle(response)))
    start = phase[0]
    if abs(math.remainder(start, 180.0)) > LOW_PHASE_TOLERANCE_DEG:
        raise MeasurementError(f"the low-frequency phase is {start:.1f} degrees, neither near 0 nor near 180")

    # Measure the shift from the DC phase of an ideal all-pass, 0 or 180 degrees, rather than from the
    # first point. The first point already lags by about 2 f_start/f0 radians, which would bias f0.
    reference = 180.0 * round(start / 180.0)
    shift = phase - reference

    # find the first falling -90 degree crossing of the shift
    falling = np.nonzero((shift[:-1] > CROSSING_DEG) & (shift[1:] <= CROSSING_DEG))[0]
    if len(falling) == 0:
        raise MeasurementError(
            f"the phase shift never falls through {CROSSING_DEG:g} degrees between "
            f"{frequencies[0]:.4g} Hz and {frequencies[-1]:.4g} Hz")
    i = falling[0]

    # interpolate in log frequency
    fraction = (CROSSING_DEG - shift[i]) / (shift[i + 1] - shift[i])
    low, high = math.log(frequencies[i]), math.log(frequencies[i + 1])
    return math.exp(low + fraction * (high - low))


def read_ac(path_or_text, output="v(out)", source="v(in)"):
    """Read an ngspice raw file of an .ac run, given by its path or content; return frequencies and OUT/IN."""
    # take the content of a raw file through a file of our own
    if isinstance(path_or_text, str) and "\n" in path_or_text:
        path_or_text = path_or_text.encode()
    if isinstance(path_or_text, (bytes, bytearray)):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ac.raw"
            path.write_bytes(path_or_text)
            return read_ac(path, output, source)
    path = pathlib.Path(os.fspath(path_or_text))

    # check the file
    try:
        found = path.is_file()
    except OSError:
        found = False
    if not found:
        raise MeasurementError(f"no raw file at {str(path)[:200]}")
    if path.stat().st_size == 0:
        raise MeasurementError(f"the raw file {path} is empty")

    # read every trace
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = [name.lower() for name in raw.get_trace_names()]
        missing = [name for name in ("frequency", output, source) if name.lower() not in names]
        if missing:
            raise MeasurementError(f"the raw file {path} has no {', '.join(missing)}")
        frequencies = np.asarray(raw.get_axis())
        out = np.asarray(raw.get_wave(output))
        into = np.asarray(raw.get_wave(source))
        points = int(raw.get_raw_property("No. Points"))
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"cannot read the raw file {path}: {type(error).__name__}: {error}") from error

    # check the vectors
    if not (np.iscomplexobj(out) and np.iscomplexobj(into)):
        raise MeasurementError(f"{output} and {source} in {path} are not complex, so it is no .ac result")
    if not (len(frequencies) == len(out) == len(into) == points) or points == 0:
        raise MeasurementError(
            f"the raw file {path} declares {points} points but holds {len(frequencies)}, {len(out)} and {len(into)}")
    if np.any(np.abs(np.imag(frequencies)) > 0):
        raise MeasurementError(f"the frequency axis in {path} is not real")
    if np.any(into == 0):
        raise MeasurementError(f"{source} in {path} is zero at some frequency")
    return np.real(frequencies), out / into


def agreement(measured, expected, limit_pct=10.0):
    """Return the error of measured against expected in percent and whether it is within the limit."""
    for label, value in (("measured", measured), ("expected", expected), ("limit", limit_pct)):
        if not isinstance(value, (int, float, np.floating, np.integer)) or isinstance(value, bool):
            raise MeasurementError(f"{label} value {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{label} value {value} is not positive and finite")
    error_pct = (measured / expected - 1.0) * 100.0
    return error_pct, abs(error_pct) <= limit_pct
