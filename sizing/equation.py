"""Equation (3) of the paper"""

import dataclasses
import math

import numpy as np
from scipy import optimize

LIMIT_PCT = 10.0
SETTINGS = ("vc_min", "vc_5mhz", "vdd")


class EquationError(ValueError):
    pass


def resistance(mu_cox, ratio, gate_drive, vth):
    """R_M = 1/(mu_n Cox (W/L) (VC - AGND - Vth))."""
    overdrive = gate_drive - vth
    if overdrive <= 0:
        raise EquationError(f"equation (3) needs VC - AGND above Vth, got {gate_drive:.4f} V against {vth:.4f} V")
    return 1.0 / (mu_cox * ratio * overdrive)


def mobility(gds, ratio, gate_drive, vth):
    """mu_n Cox from one operating point, by equation (3) solved for it."""
    overdrive = gate_drive - vth
    if overdrive <= 0:
        raise EquationError(f"mu_n Cox needs VC - AGND above Vth, got {gate_drive:.4f} V against {vth:.4f} V")
    return gds / (ratio * overdrive)


def _fit(gate_drives, resistances, ratio, spread, centre):
    gate_drives = np.asarray(gate_drives, dtype=float)
    log_r = np.log(np.asarray(resistances, dtype=float))
    if len(gate_drives) < 3:
        raise EquationError("a fit of mu_n Cox and Vth needs at least three points")

    # log mu_n Cox is the centre of the residuals for a given Vth
    def residuals(vth):
        return -log_r - math.log(ratio) - np.log(gate_drives - vth)

    def cost(vth):
        return spread(residuals(vth))

    upper = float(gate_drives.min()) - 1e-4
    best = optimize.minimize_scalar(cost, bounds=(upper - 1.0, upper), method="bounded",
                                    options={"xatol": 1e-7, "maxiter": 500})
    if not best.success:
        raise EquationError(f"the fit of Vth did not converge: {best.message}")
    vth = float(best.x)
    return math.exp(centre(residuals(vth))), vth


def fit_least_squares(gate_drives, resistances, ratio):
    """mu_n Cox and Vth that minimise the sum of squared errors in log R."""
    return _fit(gate_drives, resistances, ratio,
                spread=lambda error: float(np.sum((error - error.mean()) ** 2)),
                centre=lambda error: float(error.mean()))


def fit_minimax(gate_drives, resistances, ratio):
    """mu_n Cox and Vth that minimise the largest error in log R."""
    return _fit(gate_drives, resistances, ratio,
                spread=lambda error: float(error.max() - error.min()),
                centre=lambda error: float((error.max() + error.min()) / 2))


def error_pct(r_equation, r_op):
    return 100.0 * (r_equation / r_op - 1.0)


@dataclasses.dataclass
class Point:
    setting: str
    gate_drive: float
    r_op: float
    r_equation: float
    counted: bool

    @property
    def error_pct(self):
        return error_pct(self.r_equation, self.r_op)


@dataclasses.dataclass
class Attempt:
    name: str
    corner: str
    mu_cox: float
    vth: float
    points: list

    @property
    def worst_pct(self):
        counted = [abs(point.error_pct) for point in self.points if point.counted]
        return max(counted)


ATTEMPTS = {
    "op": "Vth from .op, mu_n Cox from gds at the 5 MHz setting",
    "least_squares": "mu_n Cox and Vth by least squares in log R over the tuning range",
    "minimax": "mu_n Cox and Vth by minimax in log R over the tuning range",
}


def attempts(table, settings):
    """The three attempts at one corner, compared with 1/gds at VC_MIN, the 5 MHz setting and VDD."""
    ratio = table.size.ratio
    found = []

    # take Vth from .op and mu_n Cox from gds at the 5 MHz setting
    fit_drive = settings["vc_5mhz"]
    mu_cox = mobility(1 / table.resistance(fit_drive), ratio, fit_drive, table.threshold(fit_drive))
    points = []
    for setting in SETTINGS:
        drive = settings[setting]
        r_eq = resistance(mu_cox, ratio, drive, table.threshold(drive))
        # the fit point reproduces itself, so it does not count
        points.append(Point(setting, drive, table.resistance(drive), r_eq, counted=setting != "vc_5mhz"))
    found.append(Attempt("op", table.corner.name, mu_cox, table.threshold(fit_drive), points))

    # fit both constants over the tuning range
    inside = table.gate_drive >= settings["vc_min"] - 1e-9
    drives = table.gate_drive[inside]
    resistances = np.exp(table.log_resistance[inside])
    for name, fit in (("least_squares", fit_least_squares), ("minimax", fit_minimax)):
        mu_cox, vth = fit(drives, resistances, ratio)
        points = [Point(setting, settings[setting], table.resistance(settings[setting]),
                        resistance(mu_cox, ratio, settings[setting], vth), counted=True)
                  for setting in SETTINGS]
        found.append(Attempt(name, table.corner.name, mu_cox, vth, points))
    return found


def agreement(every_attempt):
    """The best attempt by its worst counted error over every corner."""
    worst = {}
    for attempt in every_attempt:
        worst[attempt.name] = max(worst.get(attempt.name, 0.0), attempt.worst_pct)
    best = min(worst, key=worst.get)
    return best, worst[best], worst
