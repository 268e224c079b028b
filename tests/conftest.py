# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the gonlay tests
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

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
