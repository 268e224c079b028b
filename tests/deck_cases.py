# ----------------------------------------------------------------------------
# deck_cases.py  deck parameters and rewritten cases for bench tests
# ----------------------------------------------------------------------------
import re

import pytest

from gonlay.errors import GonlayError
from gonlay.sim.run import compose, prepare, run
from gonlay.units import quantity

TYPICAL = {"process": "tt", "vdd": 1.2, "temp": 27}


def deck_params(deck, names):
    """The deck's .param values of the given names."""
    text = deck.read_text()
    found = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"{deck.name} has no .param {name}"
        found[name] = quantity(match.group(1), name)
    return found


def rewritten(source, target, pattern, value):
    """Copy of a case with one value replaced."""
    text, count = re.subn(pattern, lambda match: match.group(1) + value, source.read_text(),
                          flags=re.MULTILINE)
    assert count == 1, f"{pattern} not found exactly once in {source}"
    target.write_text(text)
    return target


def log_of(folder):
    # An unknown vector in an ngspice if is only a warning and reads as false,
    # so a figure could pass a check that never ran.
    text = (folder / "ngspice.log").read_text()
    assert "is not available" not in text, f"a check read a missing vector, see {folder}"
    return text


def figures(bench, case, folder, corner=TYPICAL):
    return figures_with(bench, [case], folder, corner)


def refused(bench, case, folder, message):
    return refused_with(bench, [case], folder, message)


def printed(text, pattern):
    """Every group of the first match of pattern in an ngspice log, as numbers."""
    match = re.search(pattern, text)
    assert match, f"{pattern} not in the log"
    return [float(value) for value in match.groups()]



def figures_with(bench, cells, folder, corner=TYPICAL):
    """Figures of a bench run with the given cell netlists."""
    measured = run(compose(bench, cells, **corner), prepare(folder))
    log_of(folder)
    return measured


def refused_with(bench, cells, folder, message):
    with pytest.raises(GonlayError, match="no figure"):
        figures_with(bench, cells, folder)
    text = log_of(folder)
    assert message in text
    return text
