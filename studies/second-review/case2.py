#!/usr/bin/env python3
"""Second harmonic of the DD stage tails"""

import math

import numpy

import spice

AGND = 1.65
F0 = 5e6
AMPLITUDE = 0.05
FREQUENCIES = [1e6, 2e6, 5e6, 10e6]
SAMPLES_PER_CYCLE = 200


def harmonics(wave, cycles):
    spectrum = numpy.fft.rfft(wave) * 2 / len(wave)
    return spectrum[0].real / 2, spectrum[cycles: 10 * cycles: cycles]


def simulate(shared, frequency):
    spice.run("case2_dd.cir", spice.header(shared=shared, fin=frequency, f0=F0))
    data = numpy.loadtxt(spice.WORK / "case2.dat")
    cycles = round(10e-6 * frequency)
    points = cycles * SAMPLES_PER_CYCLE
    time = data[:points, 0]
    step = numpy.diff(time)
    if abs(time[0] - 2e-6) > 1e-12 or numpy.ptp(step) > 1e-6 * step.mean():
        raise RuntimeError("the linearized window is not an even grid from 2 us")
    waves = {"in": data[:points, 1], "out": data[:points, 3], "xp": data[:points, 5], "xn": data[:points, 7]}
    waves["xp - xn"] = waves["xp"] - waves["xn"]
    return {name: harmonics(wave, cycles) for name, wave in waves.items()}


def hand_estimate(frequency, overdrive):
    ratio = frequency / F0
    phase = math.pi - 2 * math.atan(ratio)
    return 100 * AMPLITUDE / (2 * overdrive) * abs(math.cos(phase)) / math.hypot(1, 2 * ratio)


def main():
    print("case 2: input device at its bias", flush=True)
    device = spice.values(spice.run("case2_device.cir", spice.header()))
    overdrive_curvature = device["vov_eff_bias"]
    overdrive_gm = device["vov_gm_bias"]
    print(f"source at {device['vsource']:.3f} V, gm/(dgm/dVgs) = {overdrive_curvature:.3f} V, 2 I/gm = {overdrive_gm:.3f} V")

    rows = []
    for frequency in FREQUENCIES:
        for shared, tails in ((1, "one shared"), (0, "three separate")):
            print(f"case 2: {tails} tails, {frequency / 1e6:g} MHz", flush=True)
            found = simulate(shared, frequency)
            rows.append((frequency, tails, found))

    print()
    print("| f (MHz) | Tails | OUT H1 (mV) | OUT HD2 (%) | OUT HD3 (%) | OUT THD to H9 (%) | OUT DC shift (mV) | XP HD2 (%) | XN HD2 (%) | XP - XN HD2 (%) | (XP + XN)/2 H2 (mV) | Hand HD2 at OUT, Vov = gm/gm' (%) | Hand HD2 at OUT, Vov = 0.3 V (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for frequency, tails, found in rows:
        dc, out = found["out"]
        relative = {name: 100 * abs(lines[1]) / abs(lines[0]) for name, (_, lines) in found.items()}
        thd = 100 * numpy.sqrt(numpy.sum(numpy.abs(out[1:]) ** 2)) / abs(out[0])
        common = abs(found["xp"][1][1] + found["xn"][1][1]) / 2
        hand = hand_estimate(frequency, overdrive_curvature) if tails == "one shared" else 0.0
        hand_nominal = hand_estimate(frequency, 0.3) if tails == "one shared" else 0.0
        print(f"| {frequency / 1e6:g} | {tails} | {1e3 * abs(out[0]):.2f} | {relative['out']:.3f} | {100 * abs(out[2]) / abs(out[0]):.3f} | {thd:.3f} | "
              f"{1e3 * (dc - AGND):.2f} | {relative['xp']:.3f} | {relative['xn']:.3f} | {relative['xp - xn']:.3f} | {1e3 * common:.2f} | {hand:.2f} | {hand_nominal:.2f} |")


if __name__ == "__main__":
    main()
