# ----------------------------------------------------------------------------
# step.py  the integrator's step error on its sized schematics
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import GonlayError
from . import simulate, switches
from . import ota as ota_model

BENCH = "int_step_sized"
CAP_CELL = Path("cells/cap_cc.spice")

# The slow point is DR-24's, where s4 conducts near its threshold. The others
# are the rest of the hard points of the OTA and the typical point.
HARD_POINTS = (("ss", -40, 1.08), ("ss", 85, 1.08), ("tt", 27, 1.2),
               ("ff", -40, 1.32), ("ff", 85, 1.32))
STEP_V = 0.2
RUNS = {"p": (STEP_V, -STEP_V, -STEP_V, STEP_V),
        "n": (-STEP_V, STEP_V, STEP_V, -STEP_V)}

# Tolerance of the predicted worst step error against the bench, in %: a fixed
# part for what the model leaves out and a quarter of the prediction.
TOLERANCE_PCT = 0.02
TOLERANCE_SHARE = 0.25

INSTANCES = {"s1": "xs1", "s2": "xs2", "s3": "xs3", "s4": "xs4", "reset": "xrst"}
DEFAULT_CELLS = {"s1": "tgate", "s2": "tgate", "s3": "tgate_vg", "s4": "tgate_vg",
                 "reset": "tgate_vg"}


def tag(condition):
    return simulate.tag(*condition)


def run_name(prefix, condition, sign):
    return f"{prefix}_{tag(condition)}_{sign}"


# ----------------------------------------------------------------------------
# prediction
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Prediction:
    errors: tuple          # % per step of one run
    static_pct: float      # finite gain, the part every step has
    settle_pct: float      # what the RC transfer leaves after the phase
    pedestal_mv: float     # delta per cycle

    @property
    def worst(self):
        return max(self.errors, key=abs)


def predict(a0_db, c_in, c1, c2, ron_transfer, delta_v, steps, phase=switches.PHASE_S):
    """Step errors of one run in %.

    The model holds the OTA's finite DC gain (each step short by
    (1 + (C1 + Cin) / C2) / A0, and C1 carrying x / A0 out of vg with vout at
    vcm + x), the per-cycle pedestal delta, and C1's transfer as a single RC
    of ron_transfer and C1 over the phase. It does not see s4 conducting near
    its threshold, which the bench does.
    """
    gain = 10 ** (a0_db / 20)
    ratio = c1 / c2
    static = -(1 + (c1 + c_in) / c2) / gain
    settle = -math.exp(-phase / (ron_transfer * c1)) if math.isfinite(ron_transfer) else -1.0
    errors = []
    x = 0.0
    for step in steps:
        error = static - x / (gain * step) + delta_v / (ratio * step) + settle
        errors.append(error * 100)
        x += ratio * step
    return Prediction(tuple(errors), static * 100, settle * 100, delta_v * 1e3)


def tolerance(predicted_pct):
    return TOLERANCE_PCT + TOLERANCE_SHARE * abs(predicted_pct)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def cells_of(names):
    """Instances of int_zero and int_step_sized whose cell differs from the deck's own."""
    return tuple((INSTANCES[name], cell) for name, cell in names.items()
                 if cell != DEFAULT_CELLS[name])


def jobs(prefix, names, points=HARD_POINTS):
    found = []
    for condition in points:
        for sign, steps in RUNS.items():
            params = tuple((f"step{number + 1}", step) for number, step in enumerate(steps))
            found.append(simulate.Job(run_name(prefix, condition, sign), BENCH,
                                      simulate.corner(*condition), params=params,
                                      cells=cells_of(names)))
    return found


def cap_netlist():
    if not CAP_CELL.is_file():
        raise GonlayError(f"the step bench needs the cap_cc schematic {CAP_CELL}, which is missing")
    return CAP_CELL


def measured(figures, prefix, points=HARD_POINTS):
    """condition -> sign -> the run's four step errors and its worst, in %."""
    found = {}
    for condition in points:
        for sign in RUNS:
            run = run_name(prefix, condition, sign)
            printed = figures.get(run)
            if printed is None:
                raise GonlayError(f"run {run} was not made")
            names = [f"step{number}_error_pct" for number in range(1, 5)] + ["gain_error_pct"]
            missing = [name for name in names if name not in printed]
            if missing:
                raise GonlayError(f"run {run} printed no {missing[0]}; its vo left the rails or "
                                  f"started far from vcm")
            values = [printed[name] for name in names]
            if not all(math.isfinite(value) for value in values):
                raise GonlayError(f"run {run} printed a step error that is not a number")
            found.setdefault(condition, {})[sign] = {"steps": tuple(values[:4]),
                                                     "worst": values[4]}
    return found


# ----------------------------------------------------------------------------
# one candidate
# ----------------------------------------------------------------------------
def transfer_resistance(kit, condition, chosen, vcm):
    """s4 and s2 in series at vcm, the small-signal path of C1 in phase 2."""
    return (switches.ron_at(kit, condition, chosen["s4"], vcm)
            + switches.ron_at(kit, condition, chosen["s2"], vcm))


def predictions(kit, table, ota, chosen, deltas, c1, c2, vcm, points=HARD_POINTS):
    """condition -> sign -> Prediction."""
    found = {}
    for condition in points:
        net = ota_model.network(table, ota, ota_model.Point(*condition))
        resistance = transfer_resistance(kit, condition, chosen, vcm)
        found[condition] = {sign: predict(net.a0_db, net.c_in, c1, c2, resistance,
                                          deltas[condition], steps)
                            for sign, steps in RUNS.items()}
    return found


def worst_of(found):
    """The step error of largest magnitude over every point and sign, with its place."""
    places = [(values["worst"], condition, sign) for condition, signs in found.items()
              for sign, values in signs.items()]
    return max(places, key=lambda place: abs(place[0]))
