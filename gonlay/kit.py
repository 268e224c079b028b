# ----------------------------------------------------------------------------
# kit.py  process kit location, versions and KLayout environment
# ----------------------------------------------------------------------------
import hashlib
import os
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from .errors import GonlayError

KIT = "ihp-sg13g2"

# The sg13_lv_nmos and sg13_lv_pmos PCells widen a narrower finger than this,
# so the drawn device would no longer be the sized one.
PCELL_FINGER_UM = 0.30


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GonlayError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise GonlayError(f"kit {KIT} not found under PDK_ROOT={pdk_root}")
    return root


def klayout_path():
    path = kit_root() / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise GonlayError(f"the kit's KLayout PCell library is missing under {path}")
    return path


def spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise GonlayError(f"the kit's ngspice .spiceinit is missing: {path}")
    return path


def models_dir():
    path = kit_root() / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise GonlayError(f"the kit's ngspice models are missing: {path}")
    return path


@lru_cache(maxsize=None)
def kit_version():
    """Digest of the PCell library sources, which decide every harvested shape."""
    digest = hashlib.sha256()
    library = klayout_path() / "python" / "sg13g2_pycell_lib"
    for path in sorted(library.rglob("*.py")) + sorted(library.rglob("*.json")):
        digest.update(str(path.relative_to(library)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def klayout_binary():
    binary = shutil.which("klayout")
    if binary is None:
        raise GonlayError("klayout is not on PATH")
    return binary


@lru_cache(maxsize=None)
def klayout_version():
    result = subprocess.run([klayout_binary(), "-v"], capture_output=True, text=True, check=False)
    version = result.stdout.strip()
    if result.returncode != 0 or not version.startswith("KLayout"):
        raise GonlayError(f"klayout -v gave no version: {result.stderr.strip()}")
    return version


def ngspice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root().parent)
    env["PDK"] = KIT
    return env


def klayout_env():
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(klayout_path())
    env.setdefault("PYTHONPYCACHEPREFIX", "/tmp/gonlay-pycache")
    return env
