# ----------------------------------------------------------------------------
# deck_cases.py  deck parameters and rewritten cases for bench tests
# ----------------------------------------------------------------------------
import re

from gonlay.units import quantity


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
