"""Sizing command"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import pathlib
import sys
import tempfile

from . import conveyor as conveyor_sizing
from . import design as sizing_design
from . import device, equation, f0, network, spice, writer
from . import wbuffer as buffer_sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
RUN_LINE = "Every figure in it comes from the run of"


@dataclasses.dataclass(frozen=True)
class Item:
    status: str
    text: str

    @property
    def failed(self):
        return self.status == "FAIL"

    def line(self):
        return f"{self.status:<6} {self.text}"


def evaluate(design, workers=2):
    """f0 of the tuning network at every corner and setting, two runs at a time."""
    size = design.size

    def one(name, setting):
        row = design.rows[name]
        device.say(f"sizing: f0 at {name}, {writer.SETTING_NAMES[setting]}")
        return network.simulate(row.corner, size.w_um, size.l_um, size.fingers, row.drives[setting], design.c_pf)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(name, setting): pool.submit(one, name, setting)
                for name in design.rows for setting in equation.SETTINGS}
        return {key: job.result() for key, job in jobs.items()}


def run_facts():
    return {"date": datetime.date.today().isoformat(), "ngspice": spice.version()}


def compare(committed_root, fresh_root, relative, ignoring=None):
    """Whether a committed generated file equals the fresh one."""
    committed_path = pathlib.Path(committed_root) / relative
    if not committed_path.is_file():
        return Item("FAIL", f"{relative} is missing; run make sizing")
    committed = committed_path.read_text().splitlines()
    fresh = (pathlib.Path(fresh_root) / relative).read_text().splitlines()
    if ignoring:
        committed = [line for line in committed if ignoring not in line]
        fresh = [line for line in fresh if ignoring not in line]
    for number, (old, new) in enumerate(zip(committed, fresh), start=1):
        if old != new:
            return Item("FAIL", f"{relative} would change at line {number}: {old!r} becomes {new!r}")
    if len(committed) != len(fresh):
        return Item("FAIL", f"{relative} would change from {len(committed)} to {len(fresh)} lines")
    return Item("met", f"{relative} matches the sizing")


def f0_items(results, limit_pct=sizing_design.F0_LIMIT_PCT):
    found = []
    for (name, setting), result in results.items():
        error, within = f0.agreement(result.f0_hz, result.expected_hz, limit_pct)
        text = (f"f0 at {name}, {writer.SETTING_NAMES[setting]}: {result.f0_hz / 1e6:.3f} MHz against "
                f"2/(2 pi R_M C) = {result.expected_hz / 1e6:.3f} MHz, {error:+.2f} % (limit {limit_pct:g} %)")
        found.append(Item("met" if within else "FAIL", text))
    return found


def margin_items(design):
    """B1 margins and inversion at every corner from the device data."""
    found = []
    high, low = design.target_high_hz, design.target_low_hz
    for name, row in design.rows.items():
        at_top = row.f0_hz("vdd")
        found.append(Item("met" if at_top >= high else "FAIL",
                          f"B1_high margin at {name}: 2/(2 pi R_M C) at VC = VDD is {at_top / 1e6:.3f} MHz, "
                          f"at least {high / 1e6:.2f} MHz"))
        at_bottom = row.f0_hz("vc_min")
        found.append(Item("met" if at_bottom <= low else "FAIL",
                          f"B1_low margin at {name}: 2/(2 pi R_M C) at VC_MIN is {at_bottom / 1e6:.3f} MHz, "
                          f"at most {low / 1e6:.2f} MHz"))
        found.append(Item("met" if row.overdrive > 0 else "FAIL",
                          f"inversion at {name}: VC_MIN - AGND - Vth is {row.overdrive * 1e3:.1f} mV, above 0"))
    return found


def pending_rows(path=PENDING):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            rows.add(words[0])
    return rows


def equation_item(agreement, rows=None):
    """The equation (3) agreement, which may stay unmet only while signoff/pending lists it."""
    name, worst_pct, _ = agreement
    met = worst_pct <= equation.LIMIT_PCT
    figure = f"best {worst_pct:.2f} % ({writer.ATTEMPT_NAMES[name]}) against {equation.LIMIT_PCT:g} %"

    # report the figure alone for the writer
    if rows is None:
        return Item("met" if met else "unmet", f"equation (3) agreement, {figure}")

    listed = writer.PENDING_ROW in rows
    if met and listed:
        return Item("FAIL", f"equation (3) agreement is met, {figure}, but signoff/pending still lists "
                            f"{writer.PENDING_ROW}")
    if met:
        return Item("met", f"equation (3) agreement, {figure}")
    if listed:
        return Item("unmet", f"equation (3) agreement, {figure}, pending as {writer.PENDING_ROW}")
    return Item("FAIL", f"equation (3) agreement is unmet, {figure}, and signoff/pending has no row "
                        f"{writer.PENDING_ROW}")


def conveyor_items(conveyor):
    return [Item("met" if met else "FAIL", f"conveyor hand model: {text}")
            for met, text in conveyor_sizing.findings(conveyor)]


def buffer_items(buffer):
    return [Item("met" if met else "FAIL", f"W buffer hand model: {text}")
            for met, text in buffer_sizing.findings(buffer)]


def verdicts(design, results, committed_root, fresh_root, pending, conveyor=None, buffer=None):
    items = [
        compare(committed_root, fresh_root, writer.SIZES),
        compare(committed_root, fresh_root, writer.CELL),
        compare(committed_root, fresh_root, writer.POLE_CORE_CELL),
        compare(committed_root, fresh_root, writer.DOC, ignoring=RUN_LINE),
    ]
    if conveyor is not None:
        items.append(compare(committed_root, fresh_root, writer.CONVEYOR_CELL))
    if buffer is not None:
        items.append(compare(committed_root, fresh_root, writer.WBUFFER_CELL))
    items += f0_items(results)
    items += margin_items(design)
    items.append(equation_item(design.agreement, pending))
    if conveyor is not None:
        items += conveyor_items(conveyor)
    if buffer is not None:
        items += buffer_items(buffer)
    return items


def report(items, command):
    for item in items:
        print(item.line())
    failures = [item for item in items if item.failed]
    verdict = "FAIL" if failures else "PASS"
    print(f"sizing {command}: {verdict}, {len(items) - len(failures)} items met or pending, {len(failures)} failed")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing",
                                     description="Size the tuning network, the conveyor and the W buffer.")
    parser.add_argument("command", choices=("write", "check"))
    arguments = parser.parse_args(argv)

    try:
        # size and simulate
        design = sizing_design.build()
        results = evaluate(design)
        conveyor = conveyor_sizing.build(design.targets["r_x_6mhz_max_ohm"].value)
        buffer = buffer_sizing.build(design.targets["gamma_min"].value)
        facts = run_facts()

        # write the files in place
        if arguments.command == "write":
            for path in writer.write(design, results, ROOT, facts, conveyor, buffer):
                print(f"sizing: wrote {path.relative_to(ROOT)}")
            items = f0_items(results) + margin_items(design)
            items.append(equation_item(design.agreement))
            items += conveyor_items(conveyor)
            items += buffer_items(buffer)
            return report(items, "write")

        # compare with a fresh copy
        with tempfile.TemporaryDirectory(prefix="sizing-check-") as folder:
            writer.write(design, results, folder, facts, conveyor, buffer)
            return report(verdicts(design, results, ROOT, folder, pending_rows(), conveyor, buffer), "check")
    except (spice.SimulationError, sizing_design.DesignError, equation.EquationError, f0.MeasurementError,
            OSError, ValueError) as error:
        print(f"FAIL   sizing {arguments.command} cannot run: {error}")
        print(f"sizing {arguments.command}: FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main())
