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

    # make's sizing and blocks, which a fault that does not size again draws on
    built = [ROOT / "build" / "ota_fc.spice", ROOT / "build" / "size" / "integrator.json",
             *(ROOT / "build" / "size").glob("tgate*.spice"), *(ROOT / "build" / "block").glob("*.*")]
    missing = [str(path) for path in built[:2] if not path.is_file()]
    if missing or not any((ROOT / "build" / "block").glob("*.gds")):
        pytest.fail(f"{', '.join(missing) or 'build/block'} not built; make build draws them")
    for path in built:
        target = folder / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


# ----------------------------------------------------------------------------
# DR-2: a fault caught by a row is a coherent design
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_copy_passes_lvs(tmp_path, fault):
    copy = project_copy(tmp_path / "copy")
    committed = {path.name: path.read_text() for path in (copy / "cells").glob("*.spice")}

    patched = subprocess.run(["patch", "-p1", "-i", fault["patch"]], cwd=copy,
                             capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    built = subprocess.run(["bash", "-c", fault["build"]], cwd=copy, capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    changed = [name for name, text in committed.items() if (copy / "cells" / name).read_text() != text]
    assert changed, "the fault's build committed no new schematic"

    judged = subprocess.run(["signoff", "run", "signoff/integrator.toml", "--only", "lvs"], cwd=copy,
                            capture_output=True, text=True, check=False)
    report = json.loads((copy / "build" / "signoff" / "integrator" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    for name in [name.removesuffix(".spice") for name in changed] + ["integrator"]:
        assert items[name]["status"] == "pass", (name, judged.stdout[-2000:])
