# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the gonlay tests
# ----------------------------------------------------------------------------
import fcntl
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def run_gonlay(args, env=None, cwd=ROOT):
    environment = dict(os.environ)
    environment.update(env or {})
    environment["PYTHONPATH"] = str(ROOT)
    for name, value in list(environment.items()):
        if value == "":
            del environment[name]
    return subprocess.run([sys.executable, "-m", "gonlay", *args], capture_output=True, text=True,
                          env=environment, cwd=cwd, check=False)


def copy_kit_constants(target):
    """The kit constants that make's gonlay size measured, copied into target."""
    copied = 0
    for path in (BUILD / "size").glob("*.*"):
        if path.name.startswith(("mos-", "pelgrom-", "switch-")):
            shutil.copy(path, target / path.name)
            copied += 1
    if not copied:
        pytest.fail("no kit constants under build/size; make test runs gonlay size first")
    return target


def from_build(*paths):
    """Files that make build wrote, by their path under build/."""
    found = [BUILD / path for path in paths]
    missing = [str(path.relative_to(ROOT)) for path in found if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; make build writes them before the tests")
    return found


def edit_keys(source, case, path):
    """A copy of a YAML or JSON file with the case's key deleted or set, written to path."""
    data = json.loads(source.read_text()) if source.suffix == ".json" else yaml.safe_load(source.read_text())
    edits = [(case.get("delete") or case.get("set"), "delete" in case, case.get("value"))]
    if "and_set" in case:
        edits.append((case["and_set"], False, case["and_value"]))
    for keys, delete, value in edits:
        node = data
        for key in keys[:-1]:
            node = node[key]
        assert keys[-1] in node
        if delete:
            del node[keys[-1]]
        else:
            node[keys[-1]] = value
    path.write_text(json.dumps(data) if source.suffix == ".json" else yaml.safe_dump(data))
    return path


# ----------------------------------------------------------------------------
# template caches
# ----------------------------------------------------------------------------
# Every worker starts from a copy of make's harvest, because build/templates must stay
# as make left it while several workers draw at once. A variant that make did not
# need is harvested into the copy.
@pytest.fixture(scope="session")
def template_cache(tmp_path_factory):
    templates = sorted((BUILD / "templates").glob("*.json"))
    if not templates:
        pytest.fail("no harvested templates under build/templates; make build harvests them")
    cache = tmp_path_factory.mktemp("templates")
    for path in templates:
        shutil.copy(path, cache / path.name)
    return cache


# ----------------------------------------------------------------------------
# planted faults in copies of the project
# ----------------------------------------------------------------------------
FAULTS = {fault["name"]: fault
          for fault in tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["fault"]}


def project_copy(folder):
    """The committed files, make's sizing and blocks, the kit constants and templates."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name:
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)

    # kit constants and harvested templates, so the copy measures nothing twice
    (folder / "build" / "size").mkdir(parents=True)
    copy_kit_constants(folder / "build" / "size")
    shutil.copytree(BUILD / "templates", folder / "build" / "templates")

    # make's sizing and blocks, which a fault that does not size again draws on
    built = from_build("ota_fc.spice", "size/integrator.json") + sorted((BUILD / "size").glob("tgate*.spice"))
    blocks = sorted((BUILD / "block").glob("*.*"))
    if not any(path.suffix == ".gds" for path in blocks):
        pytest.fail("build/block holds no layout; make build draws the blocks before the tests")
    for path in built + blocks:
        target = folder / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


@pytest.fixture(scope="session")
def planted(tmp_path_factory, worker_id):
    """A copy of the project with one of signoff's faults patched in and its build run.

    Each fault is planted once per test run. Under xdist every worker has a
    base folder of its own inside the run's folder, so the copies go one level
    up and a lock lets the first worker that needs a fault build it.
    """
    base = tmp_path_factory.getbasetemp()
    shared = base if worker_id == "master" else base.parent

    def plant(name):
        fault = FAULTS[name]
        folder = shared / f"fault-{name}"
        record = shared / f"fault-{name}.json"
        with open(shared / f"fault-{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not record.is_file():
                shutil.rmtree(folder, ignore_errors=True)
                copy = project_copy(folder)
                committed = {path.name: path.read_text() for path in (copy / "cells").glob("*.spice")}
                patched = subprocess.run(["patch", "-p1", "-i", fault["patch"]], cwd=copy,
                                         capture_output=True, text=True, check=False)
                built = None
                if patched.returncode == 0:
                    built = subprocess.run(["bash", "-c", fault["build"]], cwd=copy, capture_output=True,
                                           text=True, check=False)
                changed = [name for name, text in committed.items()
                           if (copy / "cells" / name).read_text() != text]
                record.write_text(json.dumps({
                    "patched": patched.returncode, "patch_log": patched.stdout + patched.stderr,
                    "built": built.returncode if built else None,
                    "build_log": (built.stdout[-2000:] + built.stderr[-2000:]) if built else "",
                    "build_stdout": built.stdout if built else "",
                    "changed": changed,
                }))
        return folder, json.loads(record.read_text())

    return plant
