# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the gonlay tests
# ----------------------------------------------------------------------------
import os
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


@pytest.fixture(scope="session")
def template_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("templates")
