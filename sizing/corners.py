"""Corners of the specification"""

import dataclasses
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "allpass.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str
    crossing: bool = False

    @property
    def agnd(self):
        return self.vdd / 2

    def header(self):
        return "\n".join([
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerRES.lib res_{self.res}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g} agnd={self.agnd:g}",
        ]) + "\n"


# fast transistors at low supply, which bind VC_MIN
CROSSINGS = (
    Corner("ff_cold_low", "ff", 2.97, -40, "bcs", "bcs", crossing=True),
    Corner("ff_hot_low", "ff", 2.97, 125, "bcs", "bcs", crossing=True),
)


def read(path=LIMITS):
    data = tomllib.loads(pathlib.Path(path).read_text())
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                cap="typ" if "cap" not in entry else entry["cap"],
                res="typ" if "res" not in entry else entry["res"],
            )
        except KeyError as missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
        agnd = entry.get("params", {}).get("agnd")
        if agnd is not None and abs(float(agnd) - corner.agnd) > 1e-9:
            raise ValueError(f"{path}: corner {corner.name} has agnd {agnd}, not vdd/2")
        if corner.process not in ("tt", "ss", "ff", "sf", "fs") or corner.cap not in ("typ", "bcs", "wcs"):
            raise ValueError(f"{path}: corner {corner.name} names an unknown process or passive corner")
        found.append(corner)
    if not found:
        raise ValueError(f"{path}: no corners")
    return found


def every(path=LIMITS):
    return read(path) + list(CROSSINGS)
