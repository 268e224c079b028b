# ----------------------------------------------------------------------------
# test_units.py  command-line quantities and their range checks
# ----------------------------------------------------------------------------
import pytest

from gonlay.errors import GonlayError
from gonlay.units import fraction, positive, quantity


# ----------------------------------------------------------------------------
# accepted forms
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("1e-3",   1e-3),
    ("-50",    -50.0),
    ("0.5",    0.5),
    (".5",     0.5),
    ("2.",     2.0),
    ("+4",     4.0),
    ("0",      0.0),
    ("1f",     1e-15),
    ("1p",     1e-12),
    ("1n",     1e-9),
    ("3u",     3e-6),
    ("1m",     1e-3),
    ("50k",    5e4),
    ("-50k",   -5e4),
    ("1meg",   1e6),
    ("1g",     1e9),
    ("1t",     1e12),
    ("2.5e3p", 2.5e-9),
    ("1P",     1e-12),
    ("50K",    5e4),
    ("1MEG",   1e6),
    ("1Meg",   1e6),
    ("1M",     1e-3),
    ("1e-300", 1e-300),
])
def test_accepted(text, value):
    assert quantity(text, "--cs") == value


def test_plain_float_passes():
    assert quantity(1e-12, "--cs") == 1e-12
    assert quantity(3, "--cs") == 3.0


# ----------------------------------------------------------------------------
# refused forms
# ----------------------------------------------------------------------------
def test_message_names_option_and_suffixes():
    with pytest.raises(GonlayError) as error:
        quantity("1q", "--cs")
    assert str(error.value) == "--cs: '1q' is not a number (a SPICE suffix such as p, n, u, k is allowed)"


@pytest.mark.parametrize("text", [
    "1q", "", " ", "p", "meg", "1pp", "1pF", "1mm", "1megk", "1.2.3", "1e", "e3", "--1", "1 p", " 1p",
    "1p\n", "nan", "NaN", "inf", "-inf", "1,5", "0x10",
])
def test_not_a_number(text):
    with pytest.raises(GonlayError, match=r"^--fc: .* is not a number"):
        quantity(text, "--fc")


@pytest.mark.parametrize("text", ["1e999", "-1e999", "1e9999999", "1e-999", "1e-320f"])
def test_out_of_range(text):
    with pytest.raises(GonlayError, match=r"^--itot: .* outside the range"):
        quantity(text, "--itot")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, None, b"1p"])
def test_other_types_refused(value):
    with pytest.raises(GonlayError, match="--eps"):
        quantity(value, "--eps")


# ----------------------------------------------------------------------------
# range checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value", [1e-300, 1e-12, 5e4])
def test_positive_accepts(value):
    assert positive(value, "--cs") == value


@pytest.mark.parametrize("value, shown", [(0.0, "0"), (-0.0, "-0"), (-1e-12, "-1e-12")])
def test_positive_refuses(value, shown):
    with pytest.raises(GonlayError, match=f"^--cs must be positive, not {shown}$"):
        positive(value, "--cs")


@pytest.mark.parametrize("value", [1e-9, 0.5, 0.999999])
def test_fraction_accepts(value):
    assert fraction(value, "--eps") == value


@pytest.mark.parametrize("value, shown", [(0.0, "0"), (1.0, "1"), (1.0000001, "1.0000001"), (-0.5, "-0.5"), (2.0, "2")])
def test_fraction_refuses(value, shown):
    with pytest.raises(GonlayError, match=f"^--eps must lie between 0 and 1, exclusive, not {shown}"):
        fraction(value, "--eps")


@pytest.mark.parametrize("check", [positive, fraction])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.5", None, True])
def test_range_checks_refuse_non_numbers(check, value):
    with pytest.raises(GonlayError, match="^--eps must be a finite number"):
        check(value, "--eps")
