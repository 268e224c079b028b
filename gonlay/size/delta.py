# ----------------------------------------------------------------------------
# delta.py  per-cycle offset of the integrator and its shares
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from ..errors import GonlayError

SHARES = ("ota", "charge", "leakage")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GonlayError(f"{what} must be a finite number, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# allotment
# ----------------------------------------------------------------------------
def allotment(values, delta_max_v=None):
    """The designer's split of delta among its shares, in V, checked against the whole if given."""
    if not isinstance(values, dict):
        raise GonlayError("delta_allotment_mv must map ota, charge and leakage to millivolts")
    unknown = sorted(set(values) - set(SHARES))
    if unknown:
        raise GonlayError(f"delta_allotment_mv names an unknown share {unknown[0]!r}; "
                          f"the shares are {', '.join(SHARES)}")
    found = {}
    for share in SHARES:
        if share not in values:
            raise GonlayError(f"delta_allotment_mv has no share {share}")
        value = _finite(values[share], f"delta_allotment_mv.{share}")
        if value <= 0:
            raise GonlayError(f"delta_allotment_mv.{share} must be positive, not {value:g}")
        found[share] = value * 1e-3
    total = sum(found.values())
    if delta_max_v is not None and total > delta_max_v * (1 + 1e-9):
        raise GonlayError(f"delta_allotment_mv adds up to {total * 1e3:.4g} mV, more than the "
                          f"{delta_max_v * 1e3:.4g} mV that delta may take")
    return found


# ----------------------------------------------------------------------------
# one point
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """delta at one condition: signed shares in V, and the charge share's allowance.

    The switches' charge is predicted with its dummies taking back exactly half of
    each switch's charge, so its value is small and the allowance stands for an
    unequal split. The worst delta adds the allowance in the direction of the sum.
    """
    label: str
    ota: float
    charge: float
    leakage: float
    allowance: float
    ota_input: float = 0.0    # the part of leakage that the OTA's own input carries
    limit: float | None = None    # what the OTA's gain here leaves of the gain-error row, V

    def __post_init__(self):
        for name in (*SHARES, "allowance", "ota_input"):
            _finite(getattr(self, name), f"{self.label} {name}")
        if self.allowance < 0:
            raise GonlayError(f"{self.label}: the charge allowance must not be negative")
        # a limit of zero or less, an OTA that alone breaks the row, fails the delta line
        if self.limit is not None:
            _finite(self.limit, f"{self.label} limit")

    @property
    def delta(self):
        return self.ota + self.charge + self.leakage

    @property
    def worst(self):
        return abs(self.delta) + self.allowance

    def share(self, name):
        """A share's magnitude, the charge share with its allowance."""
        value = abs(getattr(self, name))
        return value + self.allowance if name == "charge" else value


@dataclass(frozen=True)
class Line:
    what: str
    label: str
    value: float
    limit: float

    @property
    def margin(self):
        return self.limit - self.value

    @property
    def met(self):
        return self.margin >= 0


def check(points, allotted, delta_max_v=None):
    """The budget lines: delta where it comes nearest its limit, and each share at its worst.

    A point's own limit stands before delta_max_v, which serves the points
    without one.
    """
    points = list(points)
    if not points:
        raise GonlayError("the delta budget has no point")
    labels = [point.label for point in points]
    if len(set(labels)) != len(labels):
        raise GonlayError("the delta budget holds a point twice")

    def limit(point):
        found = point.limit if point.limit is not None else delta_max_v
        if found is None:
            raise GonlayError(f"the delta budget has no limit at {point.label}")
        return found

    worst = min(points, key=lambda point: (limit(point) - point.worst, -point.worst))
    lines = [Line("delta", worst.label, worst.worst, limit(worst))]
    for share in SHARES:
        point = max(points, key=lambda point: point.share(share))
        lines.append(Line(share, point.label, point.share(share), allotted[share]))
    return lines
