#!/usr/bin/env python3
"""Pole core f0 preview"""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import extracted_c  # noqa: E402
from sizing import corners, f0, network, spice  # noqa: E402

SIZES = ROOT / "sizing" / "sizes.toml"
SETTINGS = ("VC_MIN", "5 MHz setting", "VC = VDD")
LIMIT_PCT = 10.0
WORKERS = 2


def settings(sizes, corner):
    """VC - AGND at VC_MIN, at the corner's 5 MHz setting and at VDD."""
    return {
        "VC_MIN": sizes["tuning_resistor"]["vc_min_above_agnd_v"],
        "5 MHz setting": sizes["corners"][corner.name]["vc_5mhz_above_agnd_v"],
        "VC = VDD": corner.vdd / 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="f0 of a pole core netlist with the sizing stand-in conveyor.")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "pole_core.spice"))
    parser.add_argument("--runs", default=os.environ.get("POLE_CORE_RUNS", "/tmp/pole-core/preview"))
    arguments = parser.parse_args(argv)
    runs = pathlib.Path(arguments.runs)
    runs.mkdir(parents=True, exist_ok=True)
    os.environ["SIZING_RUNS"] = str(runs)
    extracted_c.RUNS = runs

    # read and wrap the netlist
    netlist = extracted_c.read_netlist(arguments.netlist)
    wrapped = runs / "core_under_test.spice"
    wrapped.write_text(extracted_c.wrapped(netlist))
    sizes = tomllib.loads(SIZES.read_text())
    every = corners.read()
    print(f"preview: {netlist.path}, {len(every)} corners, ngspice {spice.version()}, "
          f"{datetime.date.today().isoformat()}", flush=True)

    # C at every corner, and its agreement at tt
    capacitance = {}
    for corner in every:
        capacitance[corner.name] = extracted_c.measure(netlist, corner)
        print(f"preview: C at {corner.name} = {capacitance[corner.name] * 1e12:.4f} pF", flush=True)
    agreement = extracted_c.judge(capacitance["tt"], extracted_c.read_sizes(SIZES), extracted_c.terms("typ"))
    print(f"preview: C at tt {agreement.sizes_error_pct:+.3f} % from sizes.toml, "
          f"{agreement.hand_error_pct:+.3f} % from the hand calculation", flush=True)

    # f0 at every corner and setting, two runs at a time
    def one(corner, setting, vc):
        result = network.simulate_core(corner, wrapped, extracted_c.WRAPPER, vc, capacitance[corner.name])
        print(f"preview: {corner.name}, {setting}: f0 {result.f0_hz / 1e6:.3f} MHz, "
              f"2/(2 pi R_M C) {result.expected_hz / 1e6:.3f} MHz", flush=True)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(corner, setting, pool.submit(one, corner, setting, vc))
                for corner in every for setting, vc in settings(sizes, corner).items()]
        results = [(corner, setting, job.result()) for corner, setting, job in jobs]

    # tabulate
    print()
    print("| Corner | Setting | VC - AGND (V) | R_M (kohm) | C (pF) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |")
    print("|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for corner, setting, result in results:
        worst = max(worst, abs(result.error_pct))
        print(f"| {corner.name} | {setting} | {result.vc_above_agnd:.4f} | {result.r_m_ohm / 1e3:.3f} | "
              f"{result.c_f * 1e12:.4f} | {result.expected_hz / 1e6:.3f} | {result.f0_hz / 1e6:.3f} | "
              f"{result.error_pct:+.3f} |")
    print()
    within = worst <= LIMIT_PCT and agreement.within
    print(f"preview: largest f0 error {worst:.3f} % against {LIMIT_PCT:g} %; C agreement at tt "
          f"{'met' if agreement.within else 'missed'}; {'PASS' if within else 'FAIL'}")
    return 0 if within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (extracted_c.ExtractedError, spice.SimulationError, f0.MeasurementError, OSError, KeyError,
            ValueError) as error:
        print(f"preview: FAIL, cannot run: {type(error).__name__}: {error}")
        sys.exit(1)
