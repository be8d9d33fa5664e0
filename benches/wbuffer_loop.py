#!/usr/bin/env python3
"""W buffer loop phase margin"""

import os
import pathlib
import re
import subprocess
import sys

from conveyor_figures import FigureError, read_data
from conveyor_loop import MOS_MODEL, NGSPICE_ERRORS, loop_figures, on_net, senses, split_parameters, subcircuits

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "wbuffer_loop.sp"
CELL = "wbuffer"
OPENED = "wbuffer_open"
OUTPUT = "OUT"
RAILS = ("VDD", "VSS")
GATE = "GATE_FB"
LOOPS = ["t_unloaded", "t_5pf"]


def element(line):
    """The words before the parameters, the parameters, and the element's letter ('' for a comment or a dot line)."""
    words, tail = split_parameters(line)
    kind = words[0][0].lower() if words and not line.startswith(("*", ".")) else ""
    return words, tail, kind


def is_mos(words, kind):
    return len(words) >= 6 and (kind == "m" or kind == "x" and MOS_MODEL.fullmatch(words[-1]) is not None)


def on_rail(node):
    return any(on_net(node, rail) for rail in RAILS)


def gates_on(cells, name, port, seen=()):
    """Whether a device anywhere inside subcircuit name has its gate on the port."""
    if name.lower() in seen:
        raise FigureError(f"subcircuit {name} holds itself")
    for line in cells[name.lower()]["body"]:
        words, _, kind = element(line)
        if is_mos(words, kind) and on_net(words[2], port):
            return True
        if kind == "x" and len(words) >= 3 and words[-1].lower() in cells:
            child = cells[words[-1].lower()]
            for node, child_port in zip(words[1:-1], child["ports"]):
                if on_net(node, port) and gates_on(cells, child["name"], child_port, (*seen, name.lower())):
                    return True
        if kind in ("b", "e", "g") and senses(line, [port]):
            return True
    return False


def feedback_device(cell, cells):
    """(line index, element name, drain, word index of the gate) of the one element whose gate is on OUT and drain on neither rail."""
    found = []
    for index, line in enumerate(cell["body"]):
        words, tail, kind = element(line)

        # a MOS device, by its model or as an M line
        if is_mos(words, kind):
            if on_net(words[2], OUTPUT) and not on_rail(words[1]):
                found.append((index, words[0], words[1], 2))

        # a subcircuit of the netlist, which is not opened
        elif kind == "x" and len(words) >= 3 and words[-1].lower() in cells:
            child = cells[words[-1].lower()]
            for node, port in zip(words[1:-1], child["ports"]):
                if on_net(node, OUTPUT) and gates_on(cells, child["name"], port):
                    raise FigureError(f"{cell['name']}: a gate inside {words[0]} ({child['name']}) is on {OUTPUT}, and only the cell's own devices can be opened")

        # a linear controlled source, whose output nodes stand for the drain
        elif kind in ("e", "g") and len(words) == 6 and not tail:
            for place in (3, 4):
                if on_net(words[place], OUTPUT) and not (on_rail(words[1]) and on_rail(words[2])):
                    found.append((index, words[0], words[2], place))

        # any other form that reads OUT
        elif kind in ("b", "e", "g") and senses(line, [OUTPUT]):
            raise FigureError(f"{cell['name']}: {words[0]} senses {OUTPUT} in a form that cannot be opened")

    if len(found) != 1:
        names = ", ".join(name for _, name, _, _ in found) or "none"
        raise FigureError(f"{cell['name']} has {len(found)} devices with the gate on {OUTPUT} and the drain on neither {' nor '.join(RAILS)} "
                          f"({names}), not exactly one")
    return found[0]


def open_feedback(text):
    """(definition of wbuffer_open with the feedback gate on a last port GATE_FB, name of that device, its drain)."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise FigureError(f"the netlist defines no subcircuit {CELL}")
    cell = cells[CELL]
    ports = [port.lower() for port in cell["ports"]]
    missing = [net for net in (*RAILS, OUTPUT) if net.lower() not in ports]
    if missing:
        raise FigureError(f"subcircuit {CELL} has no port {', '.join(missing)}")
    if re.search(rf"(?i)(?<![\w.]){GATE}(?![\w.])", "\n".join(cell["body"])):
        raise FigureError(f"subcircuit {CELL} already has a net {GATE}")

    # move the feedback gate to the new port
    index, name, drain, place = feedback_device(cell, cells)
    body = list(cell["body"])
    words, tail, _ = element(body[index])
    words[place] = GATE
    body[index] = " ".join(words) + (f" {tail}" if tail else "")

    head = f".subckt {OPENED} {' '.join(cell['ports'])} {GATE}" + (f" {cell['tail']}" if cell["tail"] else "")
    return "\n".join([head, *body, f".ends {OPENED}"]) + "\n", name, drain


def run_deck(folder, netlist, header, corner, source=DECK):
    """Write the opened cell and the deck into folder, run ngspice there and return the log's text."""
    text = netlist.read_text()
    definition, name, drain = open_feedback(text)
    print(f"opened the gate of {name} (drain {drain}) from {OUTPUT}")
    (folder / "wbuffer_open.spice").write_text(text + "\n" + definition)

    # assemble the deck under the corner's header
    lines = source.read_text().splitlines()
    deck = folder / "wbuffer_loop_run.sp"
    deck.write_text("\n".join([f"* wbuffer_loop at {corner}", f'.include "{header}"', ".include wbuffer_open.spice", *lines[1:]]) + "\n")

    # run ngspice and refuse a run with errors
    print(f"running ngspice on {deck}")
    log = folder / "wbuffer_loop_run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}; see {log}")
    found = [line.strip() for line in log_text.splitlines() if NGSPICE_ERRORS.search(line)]
    if found:
        raise FigureError(f"ngspice reported: {found[0]}; see {log}")
    return log_text


def main():
    try:
        folder, netlist, header = (pathlib.Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
    except KeyError as missing:
        print(f"wbuffer_loop: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    try:
        run_deck(folder, netlist, header, corner)
        print(f"reading the loop data in {folder}")
        figures = loop_figures(*read_data(folder / "wbuffer_loop.data", LOOPS))
    except (FigureError, OSError) as error:
        print(f"wbuffer_loop: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
