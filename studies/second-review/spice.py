"""Ngspice batch runner"""

import os
import pathlib
import re
import shutil
import subprocess

HERE = pathlib.Path(__file__).resolve().parent
WORK = pathlib.Path("/tmp/second-review")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NUMBER = re.compile(r"^\s*([\w@.\[\]()]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def header(process="tt", temp=27, vdd=3.3, **params):
    lines = [f".lib cornerMOShv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def run(deck, setup):
    WORK.mkdir(parents=True, exist_ok=True)
    kit_init = pathlib.Path(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (WORK / ".spiceinit").write_text(kit_init + "set num_threads=1\n")
    shutil.copy(HERE / deck, WORK)
    (WORK / "setup.inc").write_text(setup)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck], cwd=WORK, env=env,
                          capture_output=True, text=True, timeout=1200)
    if done.returncode != 0 or " failed!" in done.stdout or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed on {deck}\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def values(text):
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
