"""Ngspice batch runner"""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2"
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_@][\w@.\[\]()]*)\s*=\s*({NUMBER})\s*$")
FAILURES = ("error", " failed", "fatal", "cannot", "not found", "singular matrix", "timestep too small")


class SimulationError(RuntimeError):
    pass


def run(deck_text, name="deck", keep=None, runs=None):
    """Run one deck in a fresh folder with one thread; return its standard output."""
    base = pathlib.Path(runs or os.environ.get("SIZING_RUNS", tempfile.gettempdir()))
    base.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{name}-", dir=base))
    output = run_in(folder, deck_text, name)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return output


def run_in(folder, deck_text, name="deck", timeout=600):
    """Run one deck with one thread in the given folder, which keeps its files; return its standard output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    init = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing: {init}")

    # write the deck beside a one-thread .spiceinit
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
    (folder / f"{name}.cir").write_text(deck_text)

    # run in batch mode
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)

    # scan the messages, leaving out the title and the printed figures, whose names may hold "error"
    messages = [line for line in output.splitlines() if not VALUE.match(line) and not line.startswith("Circuit:")]
    lowered = "\n".join(messages).lower()
    if done.returncode != 0 or any(word in lowered for word in FAILURES):
        raise SimulationError(f"ngspice failed on {name} in {folder}\n{output[-3000:]}")
    return done.stdout


def values(text, names=()):
    """Read 'name = number' lines; fail when a named value is missing."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def version():
    """The ngspice version, as ngspice-NN."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-[\w.]+", done.stdout + done.stderr)
    if not match:
        raise SimulationError("ngspice -v printed no version")
    return match.group(0)
