# ----------------------------------------------------------------------------
# test_fault_copies.py  planted design faults still pass LVS
# ----------------------------------------------------------------------------
import json
import subprocess

import pytest

from conftest import FAULTS

# The faults caught by a row, not by LVS
DESIGN_FAULTS = [name for name, fault in FAULTS.items() if not fault["fails"].startswith("lvs")]


# ----------------------------------------------------------------------------
# DR-2: a fault caught by a row is a coherent design
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", DESIGN_FAULTS)
def test_fault_copy_passes_lvs(planted, name):
    copy, record = planted(name)
    assert record["patched"] == 0, record["patch_log"]
    assert record["built"] == 0, record["build_log"]
    assert record["changed"], "the fault's build committed no new schematic"

    judged = subprocess.run(["signoff", "run", "signoff/integrator.toml", "--only", "lvs"], cwd=copy,
                            capture_output=True, text=True, check=False)
    report = json.loads((copy / "build" / "signoff" / "integrator" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    for cell in [name.removesuffix(".spice") for name in record["changed"]] + ["integrator"]:
        assert items[cell]["status"] == "pass", (cell, judged.stdout[-2000:])
