#!/usr/bin/env python3
"""Conveyor X loop phase margin"""

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

from conveyor_figures import FigureError, read_data

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "conveyor_loop.sp"
CELL = "conveyor"
OPENED = "conveyor_open"
LOOPS = ["t_xp_270", "t_xp_1k", "t_xp_3k", "t_xp_11k", "t_xp_22k", "t_xn_270", "t_xn_1k", "t_xn_3k", "t_xn_11k", "t_xn_22k"]
LOW_PHASE_MAX_DEG = 90.0
MOS_MODEL = re.compile(r"(?i)\w*[np]mos\w*")
PARAMETERS = re.compile(r"(?i)\s+(?=params:|[a-z_]\w*\s*=)")
NGSPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|unable to open|"
                            r"no such vector|undefined parameter|could not find|too (few|many) parameters")


def logical_lines(text):
    """Lines with continuations joined and inline comments cut."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", raw.strip())
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_parameters(line):
    """The words before the first parameter, and the rest of the line as written."""
    parts = PARAMETERS.split(line, maxsplit=1)
    return parts[0].split(), (parts[1] if len(parts) > 1 else "")


def subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt":
            if current is not None:
                raise FigureError(f"subcircuit {current['name']} holds another .subckt")
            words, tail = split_parameters(line)
            current = {"name": words[1], "ports": words[2:], "tail": tail, "body": []}
        elif first == ".ends":
            if current is None:
                raise FigureError("an .ends has no .subckt")
            cells[current["name"].lower()] = current
            current = None
        elif current is not None:
            current["body"].append(line)
    if current is not None:
        raise FigureError(f"subcircuit {current['name']} has no .ends")
    return cells


def on_net(node, net):
    """The net itself, or one of its pieces in an extracted netlist (NET__3)."""
    return node.lower() == net.lower() or re.fullmatch(rf"(?i){re.escape(net)}__\d+", node) is not None


class GateOpener:
    """Copies of subcircuits with every gate on chosen ports moved to a port of its own."""

    def __init__(self, cells):
        self.cells = cells
        self.made = {}
        self.definitions = []

    def open(self, name, ports, new_name=None):
        """(name of the copy, [(port, element path)], indices of the opened ports), or None where no gate is on these ports."""
        key = (name.lower(), ports)
        if key in self.made:
            return self.made[key]
        cell = self.cells[name.lower()]
        nets = [cell["ports"][index] for index in ports]
        extra = {net.lower(): f"GATE_{net}" for net in nets}
        text = "\n".join(cell["body"])
        for port in extra.values():
            if re.search(rf"(?i)(?<![\w.]){re.escape(port)}(?![\w.])", text):
                raise FigureError(f"subcircuit {cell['name']} already has a net {port}")

        def target(node):
            return next((net for net in nets if on_net(node, net)), None)

        body, opened = [], []
        for line in cell["body"]:
            words, tail = split_parameters(line)
            kind = words[0][0].lower() if words and not line.startswith(("*", ".")) else ""

            # move the gates of instances, devices and linear controlled sources
            if kind == "x" and len(words) >= 3 and words[-1].lower() in self.cells:
                nodes, model = words[1:-1], words[-1]
                child_ports = [port.lower() for port in self.cells[model.lower()]["ports"]]
                places = [index for index, node in enumerate(nodes) if target(node)]
                child = self.open(model, tuple(places)) if places else None
                if child:
                    for port, path in child[1]:
                        opened.append((target(nodes[child_ports.index(port.lower())]), f"{words[0]}.{path}"))
                    words = [words[0], *nodes, *(extra[target(nodes[index]).lower()] for index in child[2]), child[0]]
            elif kind == "x" and len(words) >= 4 and MOS_MODEL.fullmatch(words[-1]) and target(words[2]):
                opened.append((target(words[2]), words[0]))
                words[2] = extra[target(words[2]).lower()]
            elif kind == "m" and len(words) >= 6 and target(words[2]):
                opened.append((target(words[2]), words[0]))
                words[2] = extra[target(words[2]).lower()]
            elif kind in ("e", "g") and len(words) == 6 and not tail:
                for index in (3, 4):
                    if target(words[index]):
                        opened.append((target(words[index]), words[0]))
                        words[index] = extra[target(words[index]).lower()]
            elif kind in ("b", "e", "g") and senses(line, nets):
                raise FigureError(f"{cell['name']}: {words[0]} senses {', '.join(nets)} in a form that cannot be opened")
            body.append(" ".join(words) + (f" {tail}" if tail else "") if kind else line)

        # give the copy a port for each net whose gates moved
        used = tuple(index for index, net in zip(ports, nets) if any(port == net for port, _ in opened))
        if not used:
            self.made[key] = None
            return None
        copy = new_name or f"{cell['name']}_open_{'_'.join(str(index) for index in used)}"
        ports_line = " ".join([*cell["ports"], *(extra[cell["ports"][index].lower()] for index in used)])
        self.definitions.append("\n".join([f".subckt {copy} {ports_line}" + (f" {cell['tail']}" if cell["tail"] else ""), *body, f".ends {copy}"]))
        self.made[key] = (copy, opened, used)
        return self.made[key]


def senses(line, nets):
    """Whether a behavioural line reads the voltage of one of the nets."""
    for net in nets:
        name = rf"{re.escape(net)}(__\d+)?"
        if re.search(rf"(?i)\bv\([^)]*(?<![\w.]){name}(?![\w.])", line):
            return True
        if re.search(rf"(?i)\bpoly\b.*(?<![\w.]){name}(?![\w.])", line):
            return True
    return False


def open_gates(text, cell=CELL, nets=("XP", "XN"), new_name=OPENED):
    """Subcircuit definitions that copy cell with the gates on each net moved to a port GATE_NET, appended after its ports."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise FigureError(f"the netlist defines no subcircuit {cell}")
    ports = [port.lower() for port in cells[cell.lower()]["ports"]]
    missing = [net for net in nets if net.lower() not in ports]
    if missing:
        raise FigureError(f"subcircuit {cell} has no port {', '.join(missing)}")
    opener = GateOpener(cells)
    made = opener.open(cell, tuple(ports.index(net.lower()) for net in nets), new_name)
    opened = made[1] if made else []
    for net in nets:
        if not any(port.lower() == net.lower() for port, _ in opened):
            raise FigureError(f"no gate in {cell} is on {net}, so its loop cannot be opened")
    return "\n\n".join(opener.definitions) + "\n", opened


def phase_margin(frequencies, ratios):
    """(phase margin in degrees, unity-gain frequency in Hz) of a return ratio that crosses unity once, going down."""
    if len(frequencies) != len(ratios) or len(ratios) < 2:
        raise FigureError("the return ratio needs two or more points, one for each frequency")
    if any(ratio == 0 for ratio in ratios):
        raise FigureError("the return ratio is zero at some frequency, so it has no phase")

    # unwrap the phase from the lowest frequency
    phases = [math.degrees(cmath.phase(ratios[0]))]
    for ratio in ratios[1:]:
        step = math.degrees(cmath.phase(ratio)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    if abs(phases[0]) >= LOW_PHASE_MAX_DEG:
        raise FigureError(f"the return ratio's phase is {phases[0]:.1f} degrees at {frequencies[0]:g} Hz, so the loop is not negative feedback there")

    # find the single unity-gain crossing
    above = [abs(ratio) >= 1 for ratio in ratios]
    changes = [index for index in range(len(above) - 1) if above[index] != above[index + 1]]
    if not above[0]:
        raise FigureError(f"the return ratio is below unity at {frequencies[0]:g} Hz")
    if not changes:
        raise FigureError(f"the return ratio never falls below unity up to {frequencies[-1]:g} Hz")
    if len(changes) > 1:
        crossings = ", ".join(f"{frequencies[index]:.4g} Hz" for index in changes)
        raise FigureError(f"the return ratio crosses unity {len(changes)} times (near {crossings})")

    # interpolate in log f between the points either side
    low = changes[0]
    gains = [20 * math.log10(abs(ratios[index])) for index in (low, low + 1)]
    share = gains[0] / (gains[0] - gains[1])
    crossing = frequencies[low] * (frequencies[low + 1] / frequencies[low]) ** share
    phase = phases[low] + share * (phases[low + 1] - phases[low])
    return 180 + phase, crossing


def loop_figures(frequencies, loops):
    """Each loop's margin and crossing, and the smallest margin; every loop is tried before a failure is raised."""
    figures, margins, failures = {}, {}, []
    for name, ratios in loops.items():
        try:
            margin, crossing = phase_margin(frequencies, ratios)
        except FigureError as error:
            print(f"{name}: {error}")
            failures.append(f"{name}: {error}")
            continue
        print(f"{name}: {margin:.2f} degrees at {crossing / 1e6:.2f} MHz")
        margins[name] = margin
        label = name.removeprefix("t_")
        figures[f"phase_margin_{label}_deg"] = margin
        figures[f"unity_{label}_mhz"] = crossing / 1e6
    if failures:
        raise FigureError(f"{len(failures)} of {len(loops)} loops have no phase margin, first {failures[0]}")
    figures["phase_margin_deg"] = min(margins.values())
    return figures


def run_deck(folder, netlist, header, corner):
    """Write the opened cell and the deck into folder, run ngspice there and return the log's text."""
    definitions, opened = open_gates(netlist.read_text())
    for net, path in opened:
        print(f"opened the gate of {path} from {net}")
    (folder / "conveyor_open.spice").write_text(netlist.read_text() + "\n" + definitions)

    # assemble the deck under the corner's header
    lines = DECK.read_text().splitlines()
    deck = folder / "conveyor_loop_run.sp"
    deck.write_text("\n".join([f"* conveyor_loop at {corner}", f'.include "{header}"', ".include conveyor_open.spice", *lines[1:]]) + "\n")

    # run ngspice and refuse a run with errors
    print(f"running ngspice on {deck}")
    log = folder / "conveyor_loop_run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}; see {log}")
    found = [line.strip() for line in text.splitlines() if NGSPICE_ERRORS.search(line)]
    if found:
        raise FigureError(f"ngspice reported: {found[0]}; see {log}")
    return text


def main():
    try:
        folder, netlist, header = (pathlib.Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
    except KeyError as missing:
        print(f"conveyor_loop: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    try:
        run_deck(folder, netlist, header, corner)
        print(f"reading the loop data in {folder}")
        figures = loop_figures(*read_data(folder / "conveyor_loop.data", LOOPS))
    except (FigureError, OSError) as error:
        print(f"conveyor_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
