# ----------------------------------------------------------------------------
# units.py  command-line quantities with SPICE scale suffixes
# ----------------------------------------------------------------------------
import math
import re
from decimal import Decimal

from .errors import GonlayError

# M alone is milli as in SPICE, so mega must be written meg.
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE | re.ASCII)


def _refuse(text, name):
    return GonlayError(f"{name}: {text!r} is not a number (a SPICE suffix such as p, n, u, k is allowed)")


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------
def quantity(text, name):
    """Float value of a plain number or a number with a SPICE suffix."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        if not math.isfinite(text):
            raise _refuse(text, name)
        return float(text)
    if not isinstance(text, str):
        raise _refuse(text, name)

    match = QUANTITY.fullmatch(text)
    if match is None:
        raise _refuse(text, name)
    mantissa, suffix = match.groups()

    # Decimal keeps "3u" at exactly 3e-6 and shows overflow and underflow
    # that a product of two floats would hide.
    digits = Decimal(mantissa)
    try:
        value = float(digits.scaleb(SCALES[suffix.lower()] if suffix else 0))
    except ArithmeticError:
        value = math.inf
    if not math.isfinite(value) or (value == 0.0 and not digits.is_zero()):
        raise GonlayError(f"{name}: {text!r} is outside the range of a floating-point number")
    return value


# ----------------------------------------------------------------------------
# range checks
# ----------------------------------------------------------------------------
def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GonlayError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(value, name):
    number = finite(value, name)
    if number <= 0:
        raise GonlayError(f"{name} must be positive, not {number:.12g}")
    return number


def fraction(value, name):
    number = finite(value, name)
    if not 0 < number < 1:
        raise GonlayError(f"{name} must lie between 0 and 1, exclusive, not {number:.12g}")
    return number
