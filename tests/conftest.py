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
    for path in (ROOT / "build" / "size").glob("*.*"):
        if path.name.startswith(("mos-", "pelgrom-", "switch-")):
            shutil.copy(path, target / path.name)
            copied += 1
    if not copied:
        pytest.fail("no kit constants under build/size; make test runs gonlay size first")
    return target


@pytest.fixture(scope="session")
def template_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("templates")
