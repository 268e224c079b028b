# ----------------------------------------------------------------------------
# test_fault_copies.py  planted design faults still pass LVS
# ----------------------------------------------------------------------------
import json
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, copy_kit_constants

CONFIG = ROOT / "signoff" / "integrator.toml"
FAULTS = [fault for fault in tomllib.loads(CONFIG.read_text())["fault"]
          if not fault["fails"].startswith("lvs")]


def project_copy(folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name:
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)

    # kit constants and harvested templates, so the copy measures nothing twice
    (folder / "build" / "size").mkdir(parents=True)
    copy_kit_constants(folder / "build" / "size")
    shutil.copytree(ROOT / "build" / "templates", folder / "build" / "templates")
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


# ----------------------------------------------------------------------------
# DR-2: a fault caught by a row is a coherent design
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_copy_passes_lvs(tmp_path, fault):
    copy = project_copy(tmp_path / "copy")
    committed = (copy / "cells" / "ota_fc.spice").read_text()

    patched = subprocess.run(["patch", "-p1", "-i", fault["patch"]], cwd=copy,
                             capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    built = subprocess.run(["bash", "-c", fault["build"]], cwd=copy, capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    assert (copy / "cells" / "ota_fc.spice").read_text() != committed

    judged = subprocess.run(["signoff", "run", "signoff/integrator.toml", "--only", "lvs"], cwd=copy,
                            capture_output=True, text=True, check=False)
    report = json.loads((copy / "build" / "signoff" / "integrator" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    assert items["ota_fc"]["status"] == "pass", judged.stdout[-2000:]
