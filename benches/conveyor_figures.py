#!/usr/bin/env python3
"""Conveyor bench figures"""

import cmath
import math
import os
import pathlib
import sys

RX_BANDS_HZ = {"rx_6mhz": 6e6, "rx_18mhz": 18e6}
RX_START_MAX_HZ = 1e3
GAIN_DC_MAX_HZ = 10.0
LAG_HZ = 18e6
ALPHA_HZ = 5e6
GAIN_NAMES = ["g_xp_270", "g_xn_270", "g_xp_11k", "g_xn_11k", "g_xp_22k", "g_xn_22k"]
LAG_NAMES = ["g_xp_1k", "g_xn_1k"]
ALPHA_NAMES = ["alpha_xp", "alpha_xn"]
RX_NAMES = ["z_xp", "z_xn"]


class FigureError(Exception):
    pass


def read_data(path, names):
    """Frequencies and complex vectors from an ngspice wrdata file with one scale and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path} holds no data")

    # find each vector's real and imaginary columns
    header = [word.lower() for word in lines[0]]
    if header[0] != "frequency":
        raise FigureError(f"{path} does not start with a frequency column")
    columns = {}
    for name in names:
        places = [index for index, word in enumerate(header) if word == name.lower()]
        if len(places) != 2 or places[1] != places[0] + 1:
            raise FigureError(f"{path} has no complex vector {name}")
        columns[name] = places[0]

    # read the rows
    frequencies, vectors = [], {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise FigureError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise FigureError(f"{path} line {number} holds a value that is not finite")
        frequencies.append(values[0])
        for name, column in columns.items():
            vectors[name].append(complex(values[column], values[column + 1]))

    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise FigureError(f"{path} has frequencies that do not rise")
    return frequencies, vectors


def largest_to(frequencies, magnitudes, stop):
    """The largest magnitude from the first frequency up to stop, with the value at stop interpolated in log f."""
    if frequencies[0] > stop or frequencies[-1] < stop:
        raise FigureError(f"the sweep {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz does not reach {stop:g} Hz")
    inside = [magnitude for frequency, magnitude in zip(frequencies, magnitudes) if frequency <= stop]
    above = next(index for index, frequency in enumerate(frequencies) if frequency >= stop)
    if frequencies[above] > stop:
        low, high = above - 1, above
        share = math.log(stop / frequencies[low]) / math.log(frequencies[high] / frequencies[low])
        inside.append(magnitudes[low] + share * (magnitudes[high] - magnitudes[low]))
    return max(inside)


def rx_figures(frequencies, impedances):
    """The largest |Z| seen into each X up to each band edge, and the larger of the two X."""
    if frequencies[0] > RX_START_MAX_HZ:
        raise FigureError(f"the sweep starts at {frequencies[0]:g} Hz, above {RX_START_MAX_HZ:g} Hz")
    figures = {}
    for figure, stop in RX_BANDS_HZ.items():
        each = {}
        for name, values in impedances.items():
            each[name] = largest_to(frequencies, [abs(value) for value in values], stop)
            figures[f"{figure}_{name.removeprefix('z_')}"] = each[name]
        figures[figure] = max(each.values())
    return figures


def ideal_sign(name):
    """+1 for an XP vector and -1 for an XN vector, by name."""
    if "_xp" in name:
        return 1
    if "_xn" in name:
        return -1
    raise FigureError(f"{name} names neither XP nor XN")


def single_point(frequencies, vectors, low, high):
    if len(frequencies) != 1 or not low <= frequencies[0] <= high:
        raise FigureError(f"expected one point from {low:g} Hz to {high:g} Hz, found {len(frequencies)} from {frequencies[0]:g} Hz")
    return {name: values[0] for name, values in vectors.items()}


def gain_figures(dc, high):
    """The worst |gain - ideal| in % at DC, and the worst phase lag against the ideal 0 or 180 degrees at 18 MHz."""
    figures = {}

    # gain error against +1 at XP and -1 at XN
    errors = {}
    for name, gain in dc.items():
        errors[name] = abs(ideal_sign(name) * gain - 1) * 100
        figures[name.replace('g_', 'gain_', 1)] = ideal_sign(name) * gain.real
    figures["gain_error_pct"] = max(errors.values())

    # phase lag relative to the ideal sign
    lags = {}
    for name, gain in high.items():
        if gain == 0:
            raise FigureError(f"{name} is zero at 18 MHz, so it has no phase")
        lags[name] = -math.degrees(cmath.phase(ideal_sign(name) * gain))
        figures[f"{name.replace('g_', 'lag_', 1)}_deg"] = lags[name]
    figures["lag_18mhz_deg"] = max(lags.values())
    return figures


def alpha_figures(ratios):
    """The worst |I(Z)/I(X) - 1| in %, the worst ||I(Z)/I(X)| - 1| in %, and the magnitude and phase of each ratio."""
    figures, errors, magnitudes = {}, {}, {}
    for name, ratio in ratios.items():
        errors[name] = abs(ratio - 1) * 100
        magnitudes[name] = abs(abs(ratio) - 1) * 100
        figures[f"{name}_mag"] = abs(ratio)
        figures[f"{name}_phase_deg"] = math.degrees(cmath.phase(ratio))
    figures["alpha_error_pct"] = max(errors.values())
    figures["alpha_mag_error_pct"] = max(magnitudes.values())
    return figures


def figures_for(bench, folder):
    folder = pathlib.Path(folder)
    if bench == "rx":
        return rx_figures(*read_data(folder / "conveyor_rx.data", RX_NAMES))
    if bench == "gain":
        dc = single_point(*read_data(folder / "conveyor_gain_dc.data", GAIN_NAMES), 0.0, GAIN_DC_MAX_HZ)
        high = single_point(*read_data(folder / "conveyor_gain_18mhz.data", LAG_NAMES), LAG_HZ * 0.999, LAG_HZ * 1.001)
        return gain_figures(dc, high)
    if bench == "alpha":
        return alpha_figures(single_point(*read_data(folder / "conveyor_alpha.data", ALPHA_NAMES), ALPHA_HZ * 0.999, ALPHA_HZ * 1.001))
    raise FigureError(f"no bench named {bench!r}: rx, gain or alpha")


def main(arguments):
    if len(arguments) != 1:
        print("usage: conveyor_figures.py rx|gain|alpha, with SIGNOFF_DIR set to the run's folder", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("conveyor_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"reading the {arguments[0]} bench's data in {folder}")
    try:
        figures = figures_for(arguments[0], folder)
    except FigureError as error:
        print(f"conveyor_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
