# ----------------------------------------------------------------------------
# compare.py  sizing predictions against simulated measurements
# ----------------------------------------------------------------------------
import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Real

from ..errors import GonlayError

COLUMNS = ("figure", "point", "predicted", "measured", "tolerance", "deviation", "verdict")
NUMERIC = {"predicted", "measured", "tolerance", "deviation"}


def _finite(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Prediction:
    """A figure predicted by the sizing at one point.

    tolerance is in the unit of the value, or a fraction of |value| when
    relative is true (0.02 for 2 %).
    """
    name: str
    point: str
    value: float
    unit: str
    tolerance: float
    relative: bool = False

    def __post_init__(self):
        label = f"prediction {self.name!r} at {self.point!r}"
        if not isinstance(self.name, str) or not self.name:
            raise GonlayError(f"prediction name must be a non-empty string, not {self.name!r}")
        if not isinstance(self.point, str) or not self.point:
            raise GonlayError(f"{label} needs a point such as 'tt 27C 1.2V'")
        if not isinstance(self.unit, str):
            raise GonlayError(f"{label} has unit {self.unit!r}, which is not a string")
        if not isinstance(self.relative, bool):
            raise GonlayError(f"{label} has relative = {self.relative!r}; use True or False")
        if not _finite(self.value):
            raise GonlayError(f"{label} has value {self.value!r}, which is not a finite number")
        if not _finite(self.tolerance) or self.tolerance <= 0:
            raise GonlayError(f"{label} has tolerance {self.tolerance!r}; it must be a positive number")
        if self.relative and self.value == 0:
            raise GonlayError(f"{label} is 0, so a relative tolerance has no width")

    @property
    def band(self):
        """Tolerance in the unit of the value."""
        return self.tolerance * abs(self.value) if self.relative else self.tolerance


@dataclass(frozen=True)
class Row:
    prediction: Prediction
    measured: float

    @property
    def predicted(self):
        return self.prediction.value

    @property
    def tolerance(self):
        return self.prediction.band

    @property
    def deviation(self):
        return self.measured - self.prediction.value

    @property
    def inside(self):
        return abs(self.deviation) <= self.tolerance


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------
def compare(predictions, measurements):
    """One row per prediction, measurements keyed by (name, point).

    A missing or unreadable measurement raises, and so does a measurement that
    no prediction asks for, because a misspelt point would otherwise go unseen.
    """
    if not isinstance(measurements, Mapping):
        raise GonlayError(f"measurements must map (name, point) to a number, not {measurements!r}")
    predictions = list(predictions)
    keys = set()
    for prediction in predictions:
        if not isinstance(prediction, Prediction):
            raise GonlayError(f"not a Prediction: {prediction!r}")
        key = (prediction.name, prediction.point)
        if key in keys:
            raise GonlayError(f"prediction {key[0]!r} at {key[1]!r} is given twice")
        keys.add(key)

    unasked = [key for key in measurements if key not in keys]
    if unasked:
        listed = ", ".join(f"{key!r}" for key in unasked)
        raise GonlayError(f"measurements with no prediction: {listed}")

    rows = []
    for prediction in predictions:
        label = f"{prediction.name!r} at {prediction.point!r}"
        key = (prediction.name, prediction.point)
        if key not in measurements:
            raise GonlayError(f"no measurement of {label}; its run was not made or not read")
        measured = measurements[key]
        if not _finite(measured):
            raise GonlayError(f"measurement of {label} is {measured!r}, not a finite number")
        rows.append(Row(prediction, float(measured)))
    return rows


def mismatches(rows):
    return [row for row in rows if not row.inside]


# ----------------------------------------------------------------------------
# text table
# ----------------------------------------------------------------------------
def _cells(row):
    prediction = row.prediction
    unit = f" {prediction.unit}" if prediction.unit else ""
    tolerance = f"{row.tolerance:.4g}{unit}"
    if prediction.relative:
        tolerance += f" ({prediction.tolerance * 100:.3g} %)"
    return {
        "figure":    prediction.name,
        "point":     prediction.point,
        "predicted": f"{row.predicted:.4g}{unit}",
        "measured":  f"{row.measured:.4g}{unit}",
        "tolerance": tolerance,
        "deviation": f"{row.deviation:+.3g}{unit}",
        "verdict":   "inside" if row.inside else "OUTSIDE",
    }


def columns(rows):
    """Rows of text cells, left-aligned in columns two spaces apart."""
    rows = [list(row) for row in rows]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def table(rows):
    lines = [dict(zip(COLUMNS, COLUMNS))] + [_cells(row) for row in rows]
    widths = {column: max(len(line[column]) for line in lines) for column in COLUMNS}
    text = []
    for line in lines:
        cells = [line[column].rjust(widths[column]) if column in NUMERIC
                 else line[column].ljust(widths[column]) for column in COLUMNS]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text) + "\n"
