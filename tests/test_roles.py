# ----------------------------------------------------------------------------
# test_roles.py  shared roles module and the prim/size split
# ----------------------------------------------------------------------------
import ast
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from gonlay import roles
from gonlay.size import ota

PACKAGES = ("gonlay.prim", "gonlay.size")

IMPORT_ALL = """
import importlib, pkgutil, sys
for package in sys.argv[1:]:
    for info in pkgutil.iter_modules(importlib.import_module(package).__path__):
        importlib.import_module(f"{package}.{info.name}")
"""


def targets(node, package):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    parts = package.split(".")
    base = ".".join(parts[:len(parts) - node.level + 1] if node.level else [])
    module = ".".join(name for name in (base, node.module) if name)
    return [module] + [f"{module}.{alias.name}" for alias in node.names]


def crossings(text, package, other):
    """Lines of a module in package that import anything from the other package."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            if any(name == other or name.startswith(other + ".") for name in targets(node, package)):
                found.add(node.lineno)
    return found


# ----------------------------------------------------------------------------
# import order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [PACKAGES, PACKAGES[::-1]], ids=["prim_first", "size_first"])
def test_packages_import_in_either_order(order):
    result = subprocess.run([sys.executable, "-c", IMPORT_ALL, *order], capture_output=True, text=True,
                            cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr


# ----------------------------------------------------------------------------
# the sizing never imports the primitives
# ----------------------------------------------------------------------------
# The primitives read the sizing's constants (the cap_cmim and switch grids), so
# prim may import size, and the cycle is broken when size never imports prim.
@pytest.mark.parametrize("package, other", [("gonlay.size", "gonlay.prim"), ("gonlay.roles", "gonlay.prim"),
                                            ("gonlay.roles", "gonlay.size")],
                         ids=["size", "roles_prim", "roles_size"])
def test_no_import_upward(package, other):
    path = ROOT.joinpath(*package.split("."))
    modules = sorted(path.glob("*.py")) if path.is_dir() else [path.with_suffix(".py")]
    assert modules and all(module.is_file() for module in modules)
    # a lone module resolves its relative imports from the package that holds it
    anchor = package if path.is_dir() else package.rpartition(".")[0]
    found = {}
    for module in modules:
        lines = crossings(module.read_text(), anchor, other)
        if lines:
            found[module.relative_to(ROOT).as_posix()] = sorted(lines)
    assert not found, f"{package} imports {other} at {found}"


def test_crossings_finds_every_form():
    text = (CASES / "roles" / "crossed_imports.txt").read_text()
    assert crossings(text, "gonlay.prim", "gonlay.size") == {3, 4, 5}
    assert crossings(text, "gonlay.size", "gonlay.prim") == {8}


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        crossings((CASES / "roles" / "garbled_module.txt").read_text(), "gonlay.prim", "gonlay.size")


# ----------------------------------------------------------------------------
# one table of roles
# ----------------------------------------------------------------------------
def test_ota_reads_the_shared_roles():
    assert ota.ROLES is roles.ROLES
    assert ota.centroid_order is roles.centroid_order
