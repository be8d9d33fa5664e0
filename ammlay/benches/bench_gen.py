#!/usr/bin/env python3
# Generator benchmark

import argparse
import collections
import os
import shlex
import shutil
import statistics
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
REPOSITORY = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(REPOSITORY, "benches"))

import gds_stream  # noqa: E402
from gen_tiles_dc import TILES, parse  # noqa: E402

RUNS = 5
GOAL = 10.0
GOAL_CASE = "tiles"
LINEAR_CASES = ("nmos_64x64", "nmos_128x128")
LINEAR_LIMIT_S = 3.0
LINEAR_RATIO = 8.0
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
GATPOLY = (5, 0)
AMMLAY_VIEWS = (("gds", "gds"), ("netlist", "spice"), ("lef", "lef"))

Case = collections.namedtuple("Case", "name title names")
CASES = [
    Case("tiles", f"{len(TILES)} tiles (nmos_1x1 to pmos_4x4)", TILES),
    Case("nmos_64x64", "nmos_64x64", ["nmos_64x64"]),
    Case("nmos_128x128", "nmos_128x128", ["nmos_128x128"]),
]

Row = collections.namedtuple("Row", "case devices ammlay klayout ratio ammlay_net klayout_net net_ratio")


class BenchError(Exception):
    pass


def log(message):
    print(f"bench_gen: {message}", flush=True)


def devices(names):
    total = 0
    for name in names:
        _, rows, columns, _ = parse(name)
        total += rows * (columns + 2)
    return total


def read_gds(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise BenchError(f"{path} is empty")
    try:
        return gds_stream.read(path)
    except gds_stream.GdsError as error:
        raise BenchError(f"{path} is not a GDS stream: {error}")


def check_klayout_tile(path, name):
    device, rows, columns, size = parse(name)
    expected = rows * (columns + 2)
    fingers = int(size["nf"])
    pcell = PCELLS[device]

    structures = read_gds(path)
    top = structures.get(name)
    if top is None:
        raise BenchError(f"{path} has no cell {name}")

    # count the device instances and their gates
    placed = 0
    for child, count in sorted(top.references.items()):
        if child != pcell and not child.startswith(f"{pcell}$"):
            raise BenchError(f"{path}: {name} places {child}, which is not the PCell {pcell}")
        if child not in structures:
            raise BenchError(f"{path}: {name} places {child}, which the file does not define")
        gates = structures[child].shapes[GATPOLY]
        if gates != fingers:
            raise BenchError(f"{path}: {child} has {gates} GatPoly shapes, expected {fingers} gates")
        placed += count
    if placed != expected:
        raise BenchError(f"{path}: {name} holds {placed} devices, expected {expected}")
    return placed


def check_ammlay_tile(folder, name):
    for view, extension in AMMLAY_VIEWS:
        path = os.path.join(folder, view, f"{name}.{extension}")
        if view == "gds":
            structures = read_gds(path)
            if name not in structures or not structures[name].shapes:
                raise BenchError(f"{path} has no shapes in a cell {name}")
        elif not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
        elif os.path.getsize(path) == 0:
            raise BenchError(f"{path} is empty")


def check_outputs(side, folder, names):
    problems = []
    for name in names:
        try:
            if side == "klayout":
                check_klayout_tile(os.path.join(folder, f"{name}.gds"), name)
            else:
                check_ammlay_tile(folder, name)
        except BenchError as error:
            problems.append(str(error))
    if problems:
        raise BenchError("; ".join(problems))


def run_command(label, command, environment):
    start = time.perf_counter()
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    elapsed = time.perf_counter() - start
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{label} exited with {result.returncode}: {shlex.join(command)}")
    return elapsed


def run_case(side, case, command, environment, scratch, run):
    folder = os.path.join(scratch, f"{side}-{case.name}-{run}")
    os.makedirs(folder)
    elapsed = run_command(f"{side} {case.name} run {run}", command(case.names, folder), environment)

    check_outputs(side, folder, case.names)
    log(f"{side} {case.name} run {run}/{RUNS}: {elapsed:.3f} s, {len(case.names)} tiles checked")
    shutil.rmtree(folder)
    return elapsed


def time_rounds(commands, empty_commands, environment, scratch):
    startup = {side: [] for side in empty_commands}
    times = {side: {case.name: [] for case in CASES} for side in commands}

    # interleave the empty runs and the cases so that a change of load reaches them alike
    for run in range(1, RUNS + 1):
        log(f"round {run}/{RUNS}")
        for side, command in empty_commands.items():
            elapsed = run_command(f"{side} empty run {run}", command, environment)
            log(f"{side} empty run {run}/{RUNS}: {elapsed:.3f} s")
            startup[side].append(elapsed)
        for case in CASES:
            for side, command in commands.items():
                times[side][case.name].append(run_case(side, case, command, environment, scratch, run))
    return times, startup


def without_startup(total, startup):
    net = total - startup
    if net <= 0:
        raise BenchError(f"a median of {total:.3f} s is not above the start-up of {startup:.3f} s")
    return net


def ratio(klayout_seconds, ammlay_seconds):
    if ammlay_seconds <= 0:
        raise BenchError(f"Ammlay's time of {ammlay_seconds:.3f} s cannot divide")
    return klayout_seconds / ammlay_seconds


def summarise(times, startup):
    ammlay_startup = statistics.median(startup["ammlay"])
    klayout_startup = statistics.median(startup["klayout"])
    rows = []
    for case in CASES:
        ammlay = statistics.median(times["ammlay"][case.name])
        klayout = statistics.median(times["klayout"][case.name])
        ammlay_net = without_startup(ammlay, ammlay_startup)
        klayout_net = without_startup(klayout, klayout_startup)
        rows.append(Row(case, devices(case.names), ammlay, klayout, ratio(klayout, ammlay),
                        ammlay_net, klayout_net, ratio(klayout_net, ammlay_net)))
    return rows


def pick(rows, name):
    for row in rows:
        if row.case.name == name:
            return row
    raise BenchError(f"no case {name} in the results")


def scaling(rows):
    small, large = (pick(rows, name).ammlay for name in LINEAR_CASES)
    growth = ratio(large, small)
    met = large < LINEAR_LIMIT_S and growth <= LINEAR_RATIO
    return small, large, growth, met


def run_date():
    return subprocess.run(["date", "-u"], stdout=subprocess.PIPE, text=True, check=True).stdout.strip()


def shown(path):
    path = os.path.abspath(path)
    pdk_root = os.path.abspath(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for base, prefix in ((REPOSITORY, ""), (pdk_root, "$PDK_ROOT/")):
        if os.path.commonpath([base, path]) == base:
            return prefix + os.path.relpath(path, base)
    return os.path.basename(path)


def ammlay_command(binary, names, folder):
    return [binary, "build", *names, "--out", folder]


def klayout_command(klayout, script, names, folder):
    return [klayout, "-zz", "-rd", f"out={folder}", "-rd", f"names={' '.join(names)}", "-r", script]


def write_report(path, rows, startup, run):
    goal_row = pick(rows, GOAL_CASE)
    met = goal_row.net_ratio >= GOAL
    small, large, growth, linear = scaling(rows)
    ammlay_startup = statistics.median(startup["ammlay"])
    klayout_startup = statistics.median(startup["klayout"])
    if run["core"] is None:
        placement = f"The host has {run['cores']} cores and both programs could use all of them."
    else:
        placement = f"The host has {run['cores']} cores and both programs were pinned to core {run['core']}."

    lines = [
        "<!-- Generated by ammlay/benches/bench_gen.py. Run make bench-gen to regenerate it. -->",
        "# Generator benchmark",
        "",
        "This page compares how long Ammlay and the IHP kit's KLayout PCells take to lay out the same devices. "
        "A tile named DEVICE_RxC holds R rows of C unit devices with a dummy device at each row end, so it holds "
        "R(C+2) devices. Every device is an sg13_hv_nmos or sg13_hv_pmos with W = 2 um over all gates, L = 0.5 um "
        "and 2 gates. The page is written by `ammlay/benches/bench_gen.py`, and you can run it again with "
        "`make bench-gen`.",
        "",
        "## Work on each side",
        "",
        "Ammlay writes a GDS file, a SPICE netlist and a LEF abstract for each tile. "
        "Its GDS holds one flat cell with the shapes of every unit and dummy, the tie strips, the Metal1 spines "
        "that join the dummies to the ties, every contact and the terminal labels. "
        "The build also checks each diffusion's distance to a tie, and writes each netlist a second time from "
        "the request alone to compare it with the first.",
        "",
        "The KLayout script asks the kit's PCell library (SG13_dev, PCells nmosHV and pmosHV) for every device "
        "of a tile with the same W, L and number of gates as Ammlay's unit, places it as a cell instance and "
        "writes one GDS file per tile. KLayout runs the PCell code once for each set of parameters in a layout, "
        "so every tile holds one device variant that is placed R(C+2) times.",
        "",
        f"Each case is one command on each side, so the {len(TILES)} tiles share one start-up of each program.",
        "",
        "The work is therefore not equal, and the difference favours KLayout. "
        "KLayout draws one device per tile and writes a reference for each placement, while Ammlay writes every "
        "shape of every device. KLayout also draws no ties or spines, and writes no netlist or abstract.",
        "",
        "After every run the benchmark reads each file back, and a run that fails the check stops the benchmark. "
        "Every KLayout GDS must hold a cell named after the tile with exactly R(C+2) instances of the PCell's "
        "variant, and the variant must have one GatPoly shape per gate. "
        "Every Ammlay GDS must read back with shapes in a cell named after the tile, and its netlist and "
        "abstract must exist and not be empty.",
        "",
        "## Result",
        "",
        f"Each time is the median wall time of {RUNS} runs of one whole command. "
        "The times without start-up subtract the median empty run of the same program.",
        "",
        "| Case | Devices | Ammlay (s) | KLayout (s) | KLayout / Ammlay "
        "| Ammlay without start-up (s) | KLayout without start-up (s) | KLayout / Ammlay without start-up |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        lines.append(f"| {row.case.title} | {row.devices} | {row.ammlay:.3f} | {row.klayout:.3f} | {row.ratio:.1f} "
                     f"| {row.ammlay_net:.3f} | {row.klayout_net:.3f} | {row.net_ratio:.1f} |")
    lines += [
        "",
        f"The goal is for Ammlay to be at least {GOAL:g} times faster than the KLayout PCells on the "
        f"{len(goal_row.case.names)} tiles once start-up is subtracted. "
        f"This run {'met' if met else 'did not meet'} the goal, at {goal_row.net_ratio:.1f} times.",
        "",
        "## Start-up",
        "",
        "| Program | Empty run | Median (s) |",
        "| --- | --- | ---: |",
        f"| Ammlay | `{run['ammlay_empty']}` | {ammlay_startup:.3f} |",
        f"| KLayout | `{run['klayout_empty']}` | {klayout_startup:.3f} |",
        "",
        "KLayout's empty run has KLAYOUT_PATH set as for the real runs, so its start-up includes loading the "
        "kit's PCell library.",
        "",
        "## Linear generation",
        "",
        "| Array | Ammlay (s) |",
        "| --- | ---: |",
        f"| {LINEAR_CASES[0]} | {small:.3f} |",
        f"| {LINEAR_CASES[1]} | {large:.3f} |",
        "",
        f"The 128x128 array holds four times the units of the 64x64 array. The target is under "
        f"{LINEAR_LIMIT_S:g} s for {LINEAR_CASES[1]} and at most {LINEAR_RATIO:g} times the {LINEAR_CASES[0]} time, "
        f"measured on the whole command. This run took {growth:.1f} times as long for {LINEAR_CASES[1]}, "
        f"so it {'met' if linear else 'did not meet'} the target.",
        "",
        "## Run",
        "",
        f"These figures come from the run of {run['date']}. {placement} "
        f"The load average was {run['load']:.2f} when the run began. "
        "Each round ran both empty runs and then every case on both sides, and every run wrote into a fresh folder.",
        "",
        "The Ammlay command was",
        "",
        "```",
        run["ammlay"],
        "```",
        "",
        "and the KLayout command was",
        "",
        "```",
        run["klayout"],
        "```",
        "",
        "where NAMES stands for the case's tile names and OUT for the output folder.",
        "",
    ]
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as report:
        report.write("\n".join(lines))
    return met, linear


def parse_arguments(arguments):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description="Time Ammlay against the KLayout PCells on the same devices.")
    parser.add_argument("--ammlay", required=True, help="the built ammlay binary")
    parser.add_argument("--klayout", default="klayout", help="the KLayout program")
    parser.add_argument("--script", default=os.path.join(HERE, "pcell_tiles.py"), help="the KLayout tile script")
    parser.add_argument("--empty", default=os.path.join(HERE, "empty.py"), help="the empty KLayout script")
    parser.add_argument("--klayout-path", default=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout"),
                        help="KLAYOUT_PATH holding the kit's PCells")
    parser.add_argument("--report", default="doc/bench-gen.md", help="markdown report to write")
    parser.add_argument("--core", type=int, default=None, help="pin both programs to this core")
    parser.add_argument("--scratch", default=None, help="folder for the tiles, a new one under /tmp by default")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse_arguments(arguments)
    ammlay = os.path.abspath(options.ammlay)
    script = os.path.abspath(options.script)
    empty = os.path.abspath(options.empty)
    if not os.access(ammlay, os.X_OK):
        log(f"no ammlay binary at {ammlay}")
        return 1

    # pin this process so both children inherit the core
    if options.core is not None:
        os.sched_setaffinity(0, {options.core})

    environment = dict(os.environ, KLAYOUT_PATH=options.klayout_path)
    commands = {
        "ammlay": lambda names, folder: ammlay_command(ammlay, names, folder),
        "klayout": lambda names, folder: klayout_command(options.klayout, script, names, folder),
    }
    empty_commands = {
        "ammlay": [ammlay, "help"],
        "klayout": [options.klayout, "-zz", "-r", empty],
    }
    load = os.getloadavg()[0]
    scratch = tempfile.mkdtemp(prefix="ammlay-bench-gen-", dir=options.scratch)
    log(f"writing tiles under {scratch}, {RUNS} rounds of every run")

    try:
        times, startup = time_rounds(commands, empty_commands, environment, scratch)
        rows = summarise(times, startup)
    except BenchError as error:
        log(f"FAILED: {error}")
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    # show the commands with placeholders and no path of this host
    shown_klayout = os.path.basename(options.klayout)
    klayout_path = f"KLAYOUT_PATH={shown(options.klayout_path)}"
    run = {
        "date": run_date(),
        "cores": os.cpu_count(),
        "core": options.core,
        "load": load,
        "ammlay": shlex.join(ammlay_command(shown(ammlay), ["NAMES"], "OUT")),
        "klayout": f"{klayout_path} {shlex.join(klayout_command(shown_klayout, shown(script), ['NAMES'], 'OUT'))}",
        "ammlay_empty": shlex.join([shown(ammlay), "help"]),
        "klayout_empty": f"{klayout_path} {shlex.join([shown_klayout, '-zz', '-r', shown(empty)])}",
    }
    met, linear = write_report(options.report, rows, startup, run)

    for row in rows:
        log(f"{row.case.name}: ammlay {row.ammlay:.3f} s, KLayout {row.klayout:.3f} s, ratio {row.ratio:.1f}, "
            f"without start-up {row.ammlay_net:.3f} s against {row.klayout_net:.3f} s, ratio {row.net_ratio:.1f}")
    small, large, growth, _ = scaling(rows)
    log(f"linear generation: {LINEAR_CASES[0]} {small:.3f} s, {LINEAR_CASES[1]} {large:.3f} s, "
        f"ratio {growth:.1f}, target {'met' if linear else 'not met'}")
    log(f"goal of {GOAL:g} times on {GOAL_CASE} {'met' if met else 'not met'}, report in {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
