# ----------------------------------------------------------------------------
# test_core_step.py  the step run on the drawn core
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from gonlay.errors import GonlayError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_step", ROOT / "doc" / "core_step.py")
core_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_step)


def test_core_replaces_switches_and_array():
    deck = core_step.core_deck()
    assert re.search(r"^xcore\s+vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb sc_core$", deck,
                     re.MULTILINE)
    for instance in ("xs1", "xs2", "xs3", "xs4", "xrst", "xcap"):
        assert not re.search(rf"^{instance}\s", deck, re.MULTILINE), instance
    assert re.search(r"^xota\s", deck, re.MULTILINE)
    assert "gain_error_pct" in deck


def test_steps_of_either_order():
    deck = core_step.with_steps(core_step.core_deck(), (-0.2, 0.2, 0.2, -0.2))
    found = dict(re.findall(r"^\.param (step\d) = (\S+)$", deck, re.MULTILINE))
    assert found == {"step1": "-0.2", "step2": "0.2", "step3": "0.2", "step4": "-0.2"}


def test_missing_step_is_refused():
    deck = re.sub(r"^\.param step3 .*$", "", core_step.core_deck(), flags=re.MULTILINE)
    with pytest.raises(GonlayError, match="step3"):
        core_step.with_steps(deck, (0.2, -0.2, -0.2, 0.2))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        core_step.main(["core_step.py", str(tmp_path / "none.spice"), str(ROOT / "cells" / "ota_fc.spice"),
                        str(tmp_path / "runs")])
