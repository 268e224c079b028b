# ----------------------------------------------------------------------------
# run.py  ngspice deck assembly and batch runs
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit
from ..errors import GonlayError

DECK = "deck.sp"
LOG = "ngspice.log"
THREADS = "set num_threads=1"

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
CAPS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
MISMATCH = "_mismatch"   # the kit's section of each corner with its mismatch

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
# "name = number" with more after it, a figure that must not be dropped
TRAILING = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s+\S")
# An `if` on a vector that does not exist only warns "is not available" and
# takes the false branch, so a deck's check would silently never run.
FAULT = re.compile(r"\berror\b|no such command|aborted|timestep too small|line, ignored|is not available",
                   re.IGNORECASE)


# ----------------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------------
def prepare(folder):
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise GonlayError(f"run folder {folder} is already in use; every run needs its own")
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice runs two OpenMP threads by default, which doubles the CPU
    # time of every run and slows parallel runs down several times over.
    text = kit.spiceinit().read_text()
    if not text.endswith("\n"):
        text += "\n"
    (folder / ".spiceinit").write_text(text + THREADS + "\n")
    return folder


# ----------------------------------------------------------------------------
# deck text
# ----------------------------------------------------------------------------
def _section(library, name):
    path = kit.models_dir() / library
    if not path.is_file():
        raise GonlayError(f"the kit's model library is missing: {path}")
    if not re.search(rf"^\s*\.lib\s+{name}\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise GonlayError(f"section {name} not found in {path}")
    return f".lib {path} {name}"


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if isinstance(value, bool) or not math.isfinite(number):
        raise GonlayError(f"{name} must be a finite number, not {value!r}")
    return number


def header(process="tt", vdd=1.2, temp=27, cap="typ", mismatch=False, seed=None):
    if process not in PROCESSES:
        raise GonlayError(f"unknown process corner {process!r}; use one of {', '.join(PROCESSES)}")
    if cap not in CAPS:
        raise GonlayError(f"unknown capacitor corner {cap!r}; use one of {', '.join(CAPS)}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise GonlayError(f"seed must be a non-negative integer, not {seed!r}")

    lines = [
        _section("cornerMOSlv.lib", PROCESSES[process] + (MISMATCH if mismatch else "")),
        _section("cornerCAP.lib", CAPS[cap] + (MISMATCH if mismatch else "")),
        f".temp {_number('temp', temp):.12g}",
        f".param vdd={_number('vdd', vdd):.12g}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def compose(bench, cells, **corner):
    bench = Path(bench)
    if not bench.is_file():
        raise GonlayError(f"bench not found: {bench}")
    if isinstance(cells, (str, os.PathLike)):
        cells = [cells]
    includes = []
    for cell in cells:
        cell = Path(cell).resolve()
        if not cell.is_file():
            raise GonlayError(f"cell netlist not found: {cell}")
        includes.append(f'.include "{cell}"')

    lines = bench.read_text().splitlines()
    if not lines:
        raise GonlayError(f"bench {bench} is empty")
    return "\n".join([lines[0], *header(**corner), *includes, *lines[1:]]) + "\n"


# ----------------------------------------------------------------------------
# batch run
# ----------------------------------------------------------------------------
def run(deck_text, folder, timeout=600):
    """Figures printed by the deck as lines "name = number"."""
    folder = Path(folder)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.is_file() or THREADS not in spiceinit.read_text().splitlines():
        raise GonlayError(f"run folder {folder} was not prepared")
    deck = folder / DECK
    if deck.exists():
        raise GonlayError(f"run folder {folder} already holds a deck")
    binary = shutil.which("ngspice")
    if binary is None:
        raise GonlayError("ngspice is not on PATH")
    deck.write_text(deck_text)

    try:
        result = subprocess.run([binary, "-b", DECK], cwd=folder, env=kit.ngspice_env(),
                                capture_output=True, text=True, timeout=timeout, check=False)
    except subprocess.TimeoutExpired as error:
        raise GonlayError(f"ngspice did not finish in {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)

    if result.returncode != 0:
        raise GonlayError(f"ngspice exited with {result.returncode}; see {folder / LOG}")

    # the title line is echoed by ngspice and can hold any word
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match is None:
            if TRAILING.match(line):
                raise GonlayError(f"figure line {line.strip()!r} is not 'name = number' (see {folder / LOG})")
            if FAULT.search(line) and not line.startswith("Circuit:"):
                raise GonlayError(f"ngspice reported: {line.strip()} (see {folder / LOG})")
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise GonlayError(f"figure {name} has no finite value: {line.strip()!r}")
        if name in figures:
            raise GonlayError(f"figure {name} was printed twice")
        figures[name] = number

    if not figures:
        raise GonlayError(f"ngspice printed no figure; see {folder / LOG}")
    return figures
