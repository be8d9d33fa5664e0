"""Triode device data"""

import concurrent.futures
import dataclasses
import math
import sys
import threading

import numpy as np

from . import spice

MODEL = "sg13_hv_nmos"
GRID_START = 0.90
GRID_STEP = 0.005
_OUTPUT = threading.Lock()


class DeviceDataError(spice.SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    fingers: int

    @property
    def ratio(self):
        return self.w_um / self.l_um

    def spice(self):
        return f"w={self.w_um:g}u l={self.l_um:g}u ng={self.fingers}"


@dataclasses.dataclass
class Table:
    """gds and Vth of one size at one corner over a grid of VC - AGND."""

    corner: object
    size: Size
    gate_drive: np.ndarray
    gds: np.ndarray
    vth: np.ndarray

    def __post_init__(self):
        self.gate_drive = np.asarray(self.gate_drive, dtype=float)
        self.gds = np.asarray(self.gds, dtype=float)
        self.vth = np.asarray(self.vth, dtype=float)
        if not (len(self.gate_drive) == len(self.gds) == len(self.vth)) or len(self.gate_drive) < 2:
            raise DeviceDataError(f"{self.name}: a table needs at least two points of gds and Vth")
        if np.any(np.diff(self.gate_drive) <= 0):
            raise DeviceDataError(f"{self.name}: gate drives are not increasing")
        if not np.all(np.isfinite(self.gds)) or np.any(self.gds <= 0):
            raise DeviceDataError(f"{self.name}: gds is not positive at every point")
        if not np.all(np.isfinite(self.vth)):
            raise DeviceDataError(f"{self.name}: Vth is not finite at every point")
        self.log_resistance = -np.log(self.gds)
        if np.any(np.diff(self.log_resistance) >= 0):
            raise DeviceDataError(f"{self.name}: R_M does not fall as VC rises")

    @property
    def name(self):
        return f"{getattr(self.corner, 'name', self.corner)} {self.size.spice()}"

    @property
    def top(self):
        return float(self.gate_drive[-1])

    def resistance(self, gate_drive):
        """R_M at VC - AGND, interpolated in log R."""
        self._inside(gate_drive)
        return float(np.exp(np.interp(gate_drive, self.gate_drive, self.log_resistance)))

    def threshold(self, gate_drive):
        self._inside(gate_drive)
        return float(np.interp(gate_drive, self.gate_drive, self.vth))

    def gate_drive_for(self, resistance):
        """VC - AGND at which R_M equals the given value."""
        target = math.log(resistance)
        if not self.log_resistance[-1] <= target <= self.log_resistance[0]:
            low, high = math.exp(self.log_resistance[-1]), math.exp(self.log_resistance[0])
            raise DeviceDataError(f"{self.name}: R_M = {resistance:.1f} ohm lies outside "
                                  f"{low:.1f} to {high:.1f} ohm over the grid")
        return float(np.interp(target, self.log_resistance[::-1], self.gate_drive[::-1]))

    def _inside(self, gate_drive):
        if not self.gate_drive[0] - 1e-12 <= gate_drive <= self.gate_drive[-1] + 1e-12:
            raise DeviceDataError(f"{self.name}: VC - AGND = {gate_drive:.4f} V lies outside the grid "
                                  f"{self.gate_drive[0]:.3f} to {self.gate_drive[-1]:.3f} V")


def say(text):
    """Print a progress line whole, whichever thread calls."""
    with _OUTPUT:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def grid(vdd):
    """VC - AGND from 0.90 V to VDD/2 on a 5 mV grid."""
    steps = int(math.floor((vdd / 2 - GRID_START) / GRID_STEP + 1e-6))
    return np.round(GRID_START + GRID_STEP * np.arange(steps + 1), 6)


def deck(corner, sizes, gate_drives):
    """One .op deck with a device for every size and gate drive."""
    lines = [
        f"* triode device data at {corner.name}",
        corner.header().rstrip(),
        "",
        "* source and drain at AGND, bulk at 0 V",
        "vagnd agnd 0 {agnd}",
    ]
    count = 0
    for size in sizes:
        lines.append("")
        lines.append(f"* {MODEL} {size.spice()}")
        for gate_drive in gate_drives:
            count += 1
            lines.append(f"vg{count} g{count} 0 {{agnd+{gate_drive:.4f}}}")
            lines.append(f"x{count} agnd g{count} agnd 0 {MODEL} {size.spice()}")
    lines += ["", ".control", "op"]
    for index in range(1, count + 1):
        lines.append(f"print {_name(index, 'gds')} {_name(index, 'vth')}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, corner, sizes, gate_drives):
    """Tables of gds and Vth from the deck's output, one per size."""
    found = spice.values(text)
    tables = {}
    count = 0
    for size in sizes:
        gds, vth = [], []
        for _ in gate_drives:
            count += 1
            try:
                gds.append(found[_name(count, "gds")])
                vth.append(found[_name(count, "vth")])
            except KeyError as missing:
                raise DeviceDataError(f"{corner.name}: ngspice printed no value for {missing.args[0]}") from None
        tables[size] = Table(corner, size, np.array(gate_drives, dtype=float), np.array(gds), np.array(vth))
    return tables


def measure(corner, sizes, gate_drives=None):
    """Run one corner's deck and return its tables by size."""
    if gate_drives is None:
        gate_drives = grid(corner.vdd)
    sizes = list(dict.fromkeys(sizes))
    say(f"sizing: device data at {corner.name}, {len(sizes)} sizes x {len(gate_drives)} points")
    text = spice.run(deck(corner, sizes, gate_drives), f"device-{corner.name}")
    return parse(text, corner, sizes, gate_drives)


def measure_every(corners, sizes, gate_drives=None, workers=2):
    """Tables by corner name and size, with at most two ngspice runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(measure, corner, sizes, gate_drives) for corner in corners}
        return {name: job.result() for name, job in jobs.items()}


def _name(index, quantity):
    return f"@n.x{index}.n{MODEL}[{quantity}]"
