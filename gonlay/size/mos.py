# ----------------------------------------------------------------------------
# mos.py  gm/Id tables and Pelgrom constants of LV MOS
# ----------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
import zipfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import GonlayError
from ..sim.run import MISMATCH, PROCESSES, header, prepare, run

SCHEMA = 1
CORNER_LIBRARY = "cornerMOSlv.lib"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


# ----------------------------------------------------------------------------
# characterisation points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Points:
    devices: tuple
    processes: tuple
    temps: tuple
    lengths_um: tuple
    width_um: float
    vds: tuple
    vsb: tuple
    vgs_max: float
    vgs_steps: int


# PMOS voltages are mirrored, so vds is Vsd, vsb is Vbs and the sweep is Vsg.
# Lengths stay inside the models' stated range of 0.13 to 10 um, and Vds is
# finer where devices leave saturation and reaches into triode, where a
# squeezed cascode works at the ends of the output swing.
POINTS = Points(
    devices    = ("nmos", "pmos"),
    processes  = ("tt", "ss", "ff"),
    temps      = (-40, 27, 85),
    lengths_um = (0.13, 0.25, 0.5, 1, 2, 3, 4, 6, 8, 10),
    width_um   = 2,
    vds        = (0.01, 0.025, 0.05, 0.075, 0.10, 0.125, 0.15, 0.175, 0.20, 0.25, 0.30, 0.35,
                  0.40, 0.45, 0.50, 0.55, 0.60, 0.80, 1.00),
    vsb        = (0, 0.15, 0.30),
    vgs_max    = 1.0,
    vgs_steps  = 400,
)

# longest length of the stated range of the kit's models (cornerMOSlv.lib)
MODEL_LENGTH_UM = 10

# PSP operating-point values saved for every instance
SAVED = ("ids", "gm", "gds", "gmb", "vdss", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd")

# below FLOOR (A/um) a sweep is cut where gm leaves the slope of ids by the tolerance
SLOPE_TOLERANCE = 0.05
FLOOR           = 1e-11

# table quantities, per um of width where they scale with it
FIELDS = ("id", "gm_id", "gm_gds", "gmb_gm", "vdsat", "cgg", "cgs", "cgd", "cdd")

# Between grid points in Vds and Vsb these blend in the log, because gm/gds
# grows nearly exponentially as a device enters saturation. A straight line
# across 0.05 to 0.1 V read it 60 % high at 0.067 V for a long NMOS at ss and
# -40 C.
GEOMETRIC = ("gm_gds",)


# capacitances in F and currents in A, per um of width
@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    gm_id: float
    gm_gds: float
    gmb_gm: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    id_per_um: float


def _ascending(name, values, low=-math.inf):
    if not isinstance(values, tuple) or not values:
        raise GonlayError(f"{name} must be a non-empty tuple, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < low:
            raise GonlayError(f"{name} holds a bad value {value!r}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GonlayError(f"{name} must rise strictly: {values!r}")


def check_points(points):
    if not isinstance(points, Points):
        raise GonlayError(f"points must be a mos.Points, not {type(points).__name__}")
    for device in points.devices:
        if device not in DEVICES:
            raise GonlayError(f"unknown device {device!r}; use one of {', '.join(DEVICES)}")
    for process in points.processes:
        if process not in PROCESSES:
            raise GonlayError(f"unknown process corner {process!r}; "
                              f"use one of {', '.join(PROCESSES)}")
    if len(set(points.devices)) != len(points.devices) or not points.devices:
        raise GonlayError(f"devices must be distinct and not empty: {points.devices!r}")
    if len(set(points.processes)) != len(points.processes) or not points.processes:
        raise GonlayError(f"process corners must be distinct and not empty: {points.processes!r}")
    _ascending("temps", points.temps)
    _ascending("lengths_um", points.lengths_um, 0.13)
    if points.lengths_um[-1] > MODEL_LENGTH_UM:
        raise GonlayError(f"lengths_um reaches {points.lengths_um[-1]:g} um, beyond the models' "
                          f"stated range of 0.13 to {MODEL_LENGTH_UM:g} um")
    _ascending("vds", points.vds, 0.001)
    _ascending("vsb", points.vsb, 0)
    _ascending("width_um", (points.width_um,), 0.15)
    _ascending("vgs_max", (points.vgs_max,), 0.1)
    if isinstance(points.vgs_steps, bool) or not isinstance(points.vgs_steps, int) \
            or points.vgs_steps < 2:
        raise GonlayError(f"vgs_steps must be an integer of at least 2, not {points.vgs_steps!r}")


def _vgs_axis(points):
    return np.linspace(0.0, points.vgs_max, points.vgs_steps + 1)


# ----------------------------------------------------------------------------
# kit digest
# ----------------------------------------------------------------------------
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)
LIBRARY = re.compile(r"^\s*\.lib\s+[\"']?([^\"'\s]+)[\"']?\s+\w+\s*$",
                     re.IGNORECASE | re.MULTILINE)
OSDI = re.compile(r"^\s*osdi\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)


def _referenced(text, folder):
    names = INCLUDE.findall(text) + LIBRARY.findall(text)
    return [Path(name) if Path(name).is_absolute() else folder / name for name in names]


def model_files(sections):
    """Every model file that the named sections of cornerMOSlv.lib read."""
    models = kit.models_dir()
    corner = models / CORNER_LIBRARY
    if not corner.is_file():
        raise GonlayError(f"the kit's model library is missing: {corner}")
    text = corner.read_text()

    pending = []
    for section in sections:
        body = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl\b", text,
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if body is None:
            raise GonlayError(f"section {section} not found in {corner}")
        pending += _referenced(body.group(1), models)

    files = {corner}
    while pending:
        path = pending.pop()
        if path in files:
            continue
        if not path.is_file():
            raise GonlayError(f"model file {path} is read by the kit but missing")
        files.add(path)
        pending += _referenced(path.read_text(), path.parent)
    return sorted(files)


def osdi_files():
    spiceinit = kit.spiceinit()
    names = OSDI.findall(spiceinit.read_text())
    if not names:
        raise GonlayError(f"no osdi line found in {spiceinit}")
    files = []
    for name in names:
        name = name.replace("$PDK_ROOT", str(kit.kit_root().parent)).replace("$PDK", kit.KIT)
        path = Path(name)
        if not path.is_file():
            raise GonlayError(f"OSDI model {path} named in {spiceinit} is missing")
        files.append(path)
    return files


@lru_cache(maxsize=None)
def ngspice_version():
    binary = shutil.which("ngspice")
    if binary is None:
        raise GonlayError("ngspice is not on PATH")
    result = subprocess.run([binary, "-v"], capture_output=True, text=True, check=False)
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\bngspice-\S+", line):
            return line.strip(" *")
    raise GonlayError(f"ngspice -v gave no version line: {result.stdout.strip()!r}")


def _digest(settings, decks, files):
    digest = hashlib.sha256()
    digest.update(json.dumps({"schema": SCHEMA, "settings": settings,
                              "ngspice": ngspice_version()}, sort_keys=True).encode())
    for name in sorted(decks):
        digest.update(name.encode() + b"\0" + decks[name].encode() + b"\0")
    for path in files:
        digest.update(str(path).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


# ----------------------------------------------------------------------------
# sweep decks
# ----------------------------------------------------------------------------
def _vector(device, index, quantity):
    return f"@n.x{index}.n{DEVICES[device]}[{quantity}]"


def _columns(device, lengths):
    return [_vector(device, index, quantity)
            for index in range(len(lengths)) for quantity in SAVED]


def _sweep_file(step):
    return f"sweep{step:02d}.txt"


def _run_name(device, process, temp, vsb):
    return f"{device}_{process}_t{temp:g}_vsb{vsb:g}"


def sweep_deck(points, device, process, temp, vsb):
    model = DEVICES[device]
    lines = [f"* gonlay gm/Id sweep of {model}, {process}, {temp:g} C, body {vsb:g} V",
             *header(process=process, temp=temp)]

    # sources oriented so that every swept value is positive, also for the PMOS
    if device == "nmos":
        lines += [f"vd d 0 dc {points.vds[0]:g}", "vg g 0 dc 0", f"vb 0 b dc {vsb:g}"]
    else:
        lines += [f"vd 0 d dc {points.vds[0]:g}", "vg 0 g dc 0", f"vb b 0 dc {vsb:g}"]
    for index, length in enumerate(points.lengths_um):
        lines.append(f"x{index} d g 0 b {model} w={points.width_um:g}u l={length:g}u ng=1")

    columns = _columns(device, points.lengths_um)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index in range(len(points.lengths_um)):
        lines.append("save " + " ".join(columns[index * len(SAVED):(index + 1) * len(SAVED)]))
    # The Vds grid is uneven above 0.6 V, so every Vds gets its own Vgs sweep
    # and table file rather than one nested sweep.
    step = points.vgs_max / points.vgs_steps
    for number, vds in enumerate(points.vds):
        lines += [f"alter vd dc = {vds:g}",
                  f"dc vg 0 {points.vgs_max:g} {step:.12g}",
                  f"wrdata {_sweep_file(number)} " + " ".join(columns),
                  f"let rows = length({columns[0]})",
                  f'echo "rows_{number:02d} = $&rows"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep_decks(points):
    decks = {}
    for device in points.devices:
        for process in points.processes:
            for temp in points.temps:
                for vsb in points.vsb:
                    bias = (device, process, temp, vsb)
                    decks[_run_name(*bias)] = bias, sweep_deck(points, *bias)
    return decks


def table_key(points=POINTS):
    check_points(points)
    decks = {name: text for name, (_, text) in _sweep_decks(points).items()}
    files = model_files(PROCESSES[process] for process in points.processes) + osdi_files()
    return _digest(dataclasses.asdict(points), decks, files)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------
def read_sweep(path, columns, rows):
    """Rows of a wrdata file written with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise GonlayError(f"ngspice wrote no table {path}")
    text = path.read_text()
    first, _, rest = text.partition("\n")
    names = first.split()
    if names[1:] != list(columns) or len(names) != len(columns) + 1:
        raise GonlayError(f"table {path} does not hold the columns {', '.join(columns[:3])}...")
    try:
        values = np.array(rest.split(), dtype=float)
    except ValueError as error:
        raise GonlayError(f"table {path} holds a value that is not a number: {error}") from None
    expected = rows * (len(columns) + 1)
    if values.size != expected:
        raise GonlayError(f"table {path} holds {values.size} values, not {expected} "
                          f"({rows} rows of {len(columns) + 1})")
    if not np.all(np.isfinite(values)):
        raise GonlayError(f"table {path} holds a NaN or infinite value")
    return values.reshape(rows, len(columns) + 1)


def _derive(raw, width_um):
    return {
        "id":     raw["ids"] / width_um,
        "gm_id":  raw["gm"] / raw["ids"],
        "gm_gds": raw["gm"] / raw["gds"],
        "gmb_gm": raw["gmb"] / raw["gm"],
        "vdsat":  raw["vdss"],
        # PSP leaves the overlap and junction parts out of cgg, cgs, cgd and cdd
        "cgg":    (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width_um,
        "cgs":    (raw["cgs"] + raw["cgsol"]) / width_um,
        "cgd":    (raw["cgd"] + raw["cgdol"]) / width_um,
        "cdd":    (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / width_um,
    }


def usable_start(raw, axis, width_um, where, lengths_um, vds):
    """Index of the first Vgs point of every sweep from which the table is usable."""
    # At low current PSP adds junction and gate leakage to gm and gds but not to
    # ids, so a sweep starts above the last point where gm leaves the slope of
    # ids. Above FLOOR the same departure is gate tunnelling and is kept.
    ids = raw["ids"]
    rows = ids.shape[-1]
    density = ids / width_um
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.gradient(np.log(np.abs(ids)), axis, axis=-1, edge_order=2) * ids
        departs = ~(np.abs(raw["gm"] / slope - 1) <= SLOPE_TOLERANCE)
    bad = (ids <= 0) | (raw["gm"] <= 0) | (raw["gds"] <= 0)
    bad[..., 1:] |= np.diff(ids, axis=-1) <= 0
    wrong = np.argwhere(bad & (density > FLOOR))
    if wrong.size:
        index, number, step = wrong[0]
        raise GonlayError(f"{where}: L {lengths_um[index]:g} um has a falling drain current or a "
                          f"gm or gds that is not positive at Vds {vds[number]:g} V, "
                          f"Vgs {axis[step]:g} V")
    bad |= departs & (density <= FLOOR)
    first = np.where(bad.any(axis=-1), rows - np.argmax(bad[..., ::-1], axis=-1), 0)
    short = np.argwhere(first >= rows - 1)
    if short.size:
        index, number = short[0]
        raise GonlayError(f"{where}: L {lengths_um[index]:g} um leaves no usable sweep at Vds "
                          f"{vds[number]:g} V")
    return first


def _sweep_run(points, name, bias, deck, folder):
    device = bias[0]
    folder = prepare(folder / name)
    figures = run(deck, folder)
    rows = points.vgs_steps + 1
    axis = _vgs_axis(points)
    columns = _columns(device, points.lengths_um)

    # raw values indexed by length, Vds and Vgs
    shape = (len(points.lengths_um), len(points.vds), rows)
    raw = {quantity: np.empty(shape) for quantity in SAVED}
    for number, vds in enumerate(points.vds):
        figure = f"rows_{number:02d}"
        if figures.get(figure) != rows:
            raise GonlayError(f"the sweep at Vds {vds:g} V in {folder} has "
                              f"{figures.get(figure)} points, not {rows}")
        table = read_sweep(folder / _sweep_file(number), columns, rows)
        if np.max(np.abs(table[:, 0] - axis)) > 1e-6:
            raise GonlayError(f"the Vgs sweep in {folder / _sweep_file(number)} is not "
                              f"0 to {points.vgs_max:g} V in {points.vgs_steps} steps")
        for column in range(len(columns)):
            index, quantity = divmod(column, len(SAVED))
            raw[SAVED[quantity]][index, number] = table[:, column + 1]

    first = usable_start(raw, axis, points.width_um, f"{device} in {folder}",
                         points.lengths_um, points.vds)
    derived = _derive(raw, points.width_um)
    derived["first"] = first
    return derived


# ----------------------------------------------------------------------------
# cache files
# ----------------------------------------------------------------------------
def _write_atomic(path, write):
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            write(stream)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GonlayError(f"cache file {path} does not parse: {error}") from None


def _pool_width(workers):
    if workers is None:
        return len(os.sched_getaffinity(0))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise GonlayError(f"workers must be a positive integer, not {workers!r}")
    return workers


def _run_all(jobs, workers):
    """Results of (name, callable) jobs in a pool of threads, by name."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): name for name, job in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------
def _grid_index(what, values, value, unit):
    if isinstance(value, str) or isinstance(value, bool):
        matches = [index for index, item in enumerate(values) if item == value]
    else:
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = math.nan
        matches = [index for index, item in enumerate(values)
                   if not isinstance(item, str) and abs(item - number) <= 1e-9 * max(1, abs(item))]
    if not matches:
        listed = ", ".join(f"{item:g}" if not isinstance(item, str) else item for item in values)
        raise GonlayError(f"{what} {value!r} is not in the table; it holds {listed}{unit}")
    return matches[0]


def _bracket(what, values, value):
    """Grid indices and weights for linear interpolation, never beyond the grid."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    low, high = values[0], values[-1]
    tolerance = 1e-9
    if isinstance(value, (bool, str)) or not math.isfinite(number) \
            or number < low - tolerance or number > high + tolerance:
        raise GonlayError(f"{what} {value!r} V is outside the table's {low:g} to {high:g} V")
    number = min(max(number, low), high)
    upper = int(np.searchsorted(values, number, side="left"))
    if upper < len(values) and abs(values[upper] - number) <= tolerance:
        return [(upper, 1.0)]
    lower = upper - 1
    weight = (number - values[lower]) / (values[upper] - values[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


def _where(device, process, temp, l_um, vds, vsb):
    return f"for {device} L {l_um:g} um at {process}, {temp:g} C, Vds {vds:g} V, Vsb {vsb:g} V"


def _positive_number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if isinstance(value, bool) or not math.isfinite(number) or number <= 0:
        raise GonlayError(f"{what} must be a positive number, not {value!r}")
    return number


class Table:
    """gm/Id lookup over the characterisation points."""

    def __init__(self, points, arrays, meta):
        self.points = points
        self.arrays = arrays
        self.meta = meta
        self.vgs = _vgs_axis(points)

    def _corners(self, device, process, temp, l_um, vds, vsb):
        points = self.points
        base = (_grid_index("device", points.devices, device, ""),
                _grid_index("process", points.processes, process, ""),
                _grid_index("temperature", points.temps, temp, " C"),)
        length = _grid_index("length", points.lengths_um, l_um, " um")
        corners = []
        for body, body_weight in _bracket("Vsb", points.vsb, vsb):
            for drain, drain_weight in _bracket("Vds", points.vds, vds):
                place = (*base, body, length, drain)
                start = int(self.arrays["first"][place])
                curves = {field: self.arrays[field][place][start:] for field in FIELDS}
                curves["vgs"] = self.vgs[start:]
                corners.append((body_weight * drain_weight, curves))
        return corners

    def _blend(self, corners, log_id, where):
        values = dict.fromkeys(("vgs", *FIELDS[1:]), 0.0)
        for weight, curves in corners:
            axis = np.log(curves["id"].astype(float))
            if not axis[0] <= log_id <= axis[-1]:
                raise GonlayError(f"current density {math.exp(log_id):.4g} A/um is outside the "
                                  f"sweep ({math.exp(axis[0]):.3g} to {math.exp(axis[-1]):.3g} "
                                  f"A/um) {where}")
            values["vgs"] += weight * float(np.interp(log_id, axis, curves["vgs"]))
            for field in FIELDS[1:]:
                found = float(np.interp(log_id, axis, curves[field]))
                if field in GEOMETRIC:
                    found = math.log(found) if found > 0 else -math.inf
                values[field] += weight * found
        for field in GEOMETRIC:
            values[field] = math.exp(values[field])
        return values

    def at(self, device, process, temp, l_um, vds, vsb, id_per_um):
        density = _positive_number(id_per_um, "current density")
        corners = self._corners(device, process, temp, l_um, vds, vsb)
        where = _where(device, process, temp, l_um, vds, vsb)
        return OperatingPoint(**self._blend(corners, math.log(density), where),
                              id_per_um=density)

    def _gm_id_branch(self, device, process, temp, l_um, vds, vsb):
        """gm/Id against log current density, falling from its weak-inversion peak."""
        where = _where(device, process, temp, l_um, vds, vsb)
        knots, curve = self._blended(device, process, temp, l_um, vds, vsb, "gm_id", where)

        # gm/Id falls with current density from its peak in weak inversion, where
        # the stored values can repeat, so the branch starts at the last maximum
        peak = len(curve) - 1 - int(np.argmax(curve[::-1]))
        knots, curve = knots[peak:], curve[peak:]
        rising = np.flatnonzero(np.diff(curve) >= 0)
        if rising.size:
            raise GonlayError(f"gm/Id does not fall with current density near "
                              f"{math.exp(knots[rising[0]]):.3g} A/um {where}")
        return knots, curve, where

    def _blended(self, device, process, temp, l_um, vds, vsb, field, where):
        """One quantity against log current density, blended over the surrounding grid."""
        corners = self._corners(device, process, temp, l_um, vds, vsb)

        # breakpoints of the blended curve, over the current range common to all corners
        axes = [np.log(curves["id"].astype(float)) for _, curves in corners]
        low = max(axis[0] for axis in axes)
        high = min(axis[-1] for axis in axes)
        if low >= high:
            raise GonlayError(f"the sweeps around this bias share no current density {where}")
        knots = np.unique(np.concatenate([axis[(axis >= low) & (axis <= high)]
                                          for axis in axes] + [np.array([low, high])]))
        curve = np.zeros_like(knots)
        for (weight, curves), axis in zip(corners, axes):
            curve += weight * np.interp(knots, axis, curves[field].astype(float))
        return knots, curve

    def density_at(self, device, process, temp, l_um, vds, vsb, vgs):
        """Current density (A/um) at this Vgs: 0 below the sweep and infinity above it."""
        where = _where(device, process, temp, l_um, vds, vsb)
        knots, curve = self._blended(device, process, temp, l_um, vds, vsb, "vgs", where)
        if np.any(np.diff(curve) <= 0):
            raise GonlayError(f"Vgs does not rise with current density {where}")
        if vgs < curve[0]:
            return 0.0
        if vgs > curve[-1]:
            return math.inf
        return math.exp(float(np.interp(vgs, curve, knots)))

    def gm_id_range(self, device, process, temp, l_um, vds, vsb):
        """Lowest and highest gm/Id that the table reaches at this bias."""
        _, curve, _ = self._gm_id_branch(device, process, temp, l_um, vds, vsb)
        return float(curve[-1]), float(curve[0])

    def by_gm_id(self, device, process, temp, l_um, vds, vsb, gm_id):
        target = _positive_number(gm_id, "gm/Id")
        knots, curve, where = self._gm_id_branch(device, process, temp, l_um, vds, vsb)
        if not curve[-1] <= target <= curve[0]:
            raise GonlayError(f"gm/Id {target:g} /V is not reachable {where}; the table reaches "
                              f"{curve[-1]:.4g} to {curve[0]:.4g} /V")
        log_id = float(np.interp(target, curve[::-1], knots[::-1]))
        return self.at(device, process, temp, l_um, vds, vsb, math.exp(log_id))


def _paths(cache_dir, key):
    cache_dir = Path(cache_dir)
    return cache_dir / f"mos-{key}.json", cache_dir / f"mos-{key}.npz"


def _load_table(points, key, index, arrays_path):
    meta = _read_json(index)
    if not isinstance(meta, dict) or meta.get("key") != key:
        raise GonlayError(f"cache file {index} does not hold table {key}")
    shape = (len(points.devices), len(points.processes), len(points.temps), len(points.vsb),
             len(points.lengths_um), len(points.vds), points.vgs_steps + 1)
    try:
        with np.load(arrays_path, allow_pickle=False) as stored:
            arrays = {field: stored[field] for field in (*FIELDS, "first")}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise GonlayError(f"cache file {arrays_path} does not parse: {error}") from None
    for field in FIELDS:
        if arrays[field].shape != shape or not np.all(np.isfinite(arrays[field])):
            raise GonlayError(f"cache file {arrays_path} holds a bad array {field}")
    first = arrays["first"]
    if first.shape != shape[:-1] or first.dtype.kind != "i" or np.any(first < 0) \
            or np.any(first >= shape[-1] - 1):
        raise GonlayError(f"cache file {arrays_path} holds a bad array first")
    return Table(points, arrays, meta)


def characterise(cache_dir="build/size", points=POINTS, workers=None):
    """gm/Id table of the points, from the cache or from ngspice."""
    check_points(points)
    workers = _pool_width(workers)
    key = table_key(points)
    index, arrays_path = _paths(cache_dir, key)
    if index.exists():
        return _load_table(points, key, index, arrays_path)

    # one run per device, corner and body bias, every length in the same deck
    index.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"mos-{key}-runs-", dir=index.parent))
    decks = _sweep_decks(points)
    start = time.monotonic()
    jobs = [(name, lambda name=name, bias=bias, deck=deck:
             _sweep_run(points, name, bias, deck, folder))
            for name, (bias, deck) in decks.items()]
    results = _run_all(jobs, workers)
    seconds = time.monotonic() - start

    # arrays indexed by device, process, temperature, Vsb, L, Vds and Vgs
    shape = (len(points.devices), len(points.processes), len(points.temps), len(points.vsb),
             len(points.lengths_um), len(points.vds), points.vgs_steps + 1)
    arrays = {field: np.empty(shape, dtype=np.float32) for field in FIELDS}
    arrays["first"] = np.empty(shape[:-1], dtype=np.int16)
    for name, ((device, process, temp, vsb), _) in decks.items():
        place = (points.devices.index(device), points.processes.index(process),
                 points.temps.index(temp), points.vsb.index(vsb))
        for field in (*FIELDS, "first"):
            arrays[field][place] = results[name][field]

    meta = {"key": key, "schema": SCHEMA, "points": dataclasses.asdict(points),
            "ngspice": ngspice_version(), "runs": len(decks), "workers": workers,
            "seconds": round(seconds, 2)}
    _write_atomic(arrays_path, lambda stream: np.savez(stream, **arrays))
    _write_atomic(index, lambda stream: stream.write(json.dumps(meta, indent=1).encode()))
    shutil.rmtree(folder)
    return Table(points, arrays, meta)


# ----------------------------------------------------------------------------
# Pelgrom constants
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sampling:
    seed: int
    temp: float
    pairs: int
    geometries_um: tuple
    current_per_square: tuple
    vds: float
    vgs_from: float
    vgs_to: float
    vgs_steps: int


# pairs at one current per square (A), which sets moderate inversion
PELGROM = Sampling(
    seed               = 2024,
    temp               = 27,
    pairs              = 250,
    geometries_um      = ((1, 1), (4, 4)),
    current_per_square = (("nmos", 2e-6), ("pmos", 0.4e-6)),
    vds                = 0.6,
    vgs_from           = 0.1,
    vgs_to             = 0.65,
    vgs_steps          = 220,
)
PAIRS_FILE = "pairs.txt"


@dataclass(frozen=True)
class Mismatch:
    a_vt_mv_um: float
    samples: int
    gm_id: float
    sigma_mv: tuple


def _pair_names(sampling):
    return [f"{shape}_{pair}{side}" for shape in range(len(sampling.geometries_um))
            for pair in range(sampling.pairs) for side in "ab"]


def pelgrom_deck(sampling, device):
    model = DEVICES[device]
    lines = [f"* gonlay Pelgrom pairs of {model}",
             *header(temp=sampling.temp, mismatch=True, seed=sampling.seed)]

    # Every pair shares the gate and drain. A diode connection would let gds take
    # a few percent off the gate voltage difference, and a servo on each gate
    # settles in a false operating point, so the gate is swept open loop and
    # the gate voltage at the pair current is found afterwards.
    if device == "nmos":
        lines += [f"vd d 0 dc {sampling.vds:g}", "vg g 0 dc 0"]
    else:
        lines += [f"vd 0 d dc {sampling.vds:g}", "vg 0 g dc 0"]
    for name in _pair_names(sampling):
        width, length = sampling.geometries_um[int(name.split("_")[0])]
        lines.append(f"x{name} d g 0 0 {model} w={width:g}u l={length:g}u ng=1")

    columns = [f"@n.x{name}.n{model}[ids]" for name in _pair_names(sampling)]
    step = (sampling.vgs_to - sampling.vgs_from) / sampling.vgs_steps
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines += ["save " + " ".join(columns[start:start + 20])
              for start in range(0, len(columns), 20)]
    lines += [f"dc vg {sampling.vgs_from:g} {sampling.vgs_to:g} {step:.12g}",
              f"wrdata {PAIRS_FILE} " + " ".join(columns),
              f"let rows = length({columns[0]})",
              'echo "rows = $&rows"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_sigma(differences):
    """Sigma of the pair differences, refusing samples that are not independent."""
    values = np.asarray(differences, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise GonlayError(f"pair differences must be at least two finite values, "
                          f"not {values.size}")
    if np.unique(values).size != values.size or np.any(values == 0):
        raise GonlayError("pairs share their mismatch draws; every instance must draw its own")
    return float(np.std(values, ddof=1))


def _check_sampling(sampling):
    if not isinstance(sampling, Sampling):
        raise GonlayError(f"sampling must be a mos.Sampling, not {type(sampling).__name__}")
    for name in ("pairs", "vgs_steps"):
        value = getattr(sampling, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 2:
            raise GonlayError(f"{name} must be an integer of at least 2, not {value!r}")
    for device, _ in sampling.current_per_square:
        if device not in DEVICES:
            raise GonlayError(f"unknown device {device!r}; use one of {', '.join(DEVICES)}")
    _ascending("vgs range", (sampling.vgs_from, sampling.vgs_to), 0)


def _pelgrom_run(sampling, device, deck, folder):
    folder = prepare(folder / device)
    figures = run(deck, folder)
    rows = sampling.vgs_steps + 1
    if figures.get("rows") != rows:
        raise GonlayError(f"the gate sweep in {folder} has {figures.get('rows')} points, "
                          f"not {rows}")
    names = _pair_names(sampling)
    model = DEVICES[device]
    table = read_sweep(folder / PAIRS_FILE, [f"@n.x{name}.n{model}[ids]" for name in names], rows)
    gate = table[:, 0]
    per_square = dict(sampling.current_per_square)[device]

    # gate voltage of every device at the pair current, linear in log(Id)
    gates, gm_id = {}, {}
    for column, name in enumerate(names, start=1):
        shape = int(name.split("_")[0])
        width, length = sampling.geometries_um[shape]
        current = per_square * width / length
        ids = table[:, column]
        if np.any(ids <= 0) or np.any(np.diff(ids) <= 0):
            raise GonlayError(f"drain current of {device} {name} in {folder} does not rise "
                              f"with the gate")
        logs = np.log(ids)
        if not logs[0] < math.log(current) < logs[-1]:
            raise GonlayError(f"{device} {name} in {folder} does not reach {current:.3g} A "
                              f"between {gate[0]:g} and {gate[-1]:g} V")
        gates[name] = float(np.interp(math.log(current), logs, gate))
        gm_id[name] = float(np.interp(gates[name], gate, np.gradient(logs, gate)))

    sigmas, weighted, counts = [], 0.0, 0
    for shape, (width, length) in enumerate(sampling.geometries_um):
        sigma = pair_sigma([gates[f"{shape}_{pair}a"] - gates[f"{shape}_{pair}b"]
                            for pair in range(sampling.pairs)]) * 1e3
        sigmas.append(sigma)
        weighted += (sampling.pairs - 1) * sigma ** 2 * width * length / 2
        counts += sampling.pairs - 1
    return Mismatch(a_vt_mv_um=math.sqrt(weighted / counts), samples=len(names) // 2,
                    gm_id=float(np.mean(list(gm_id.values()))), sigma_mv=tuple(sigmas))


def _load_mismatch(path, key, devices):
    stored = _read_json(path)
    try:
        if stored["key"] != key:
            raise KeyError("key")
        entries = {device: stored["devices"][device] for device in devices}
        return {device: Mismatch(a_vt_mv_um=float(entry["a_vt_mv_um"]),
                                 samples=int(entry["samples"]),
                                 gm_id=float(entry["gm_id"]),
                                 sigma_mv=tuple(float(sigma) for sigma in entry["sigma_mv"]))
                for device, entry in entries.items()}
    except (KeyError, TypeError, ValueError) as error:
        raise GonlayError(f"cache file {path} does not parse: missing or bad {error}") from None


def pelgrom(cache_dir="build/size", sampling=PELGROM, workers=None):
    """A_VT (mV um) of every device from the kit's mismatch models."""
    _check_sampling(sampling)
    workers = _pool_width(workers)
    devices = [device for device, _ in sampling.current_per_square]
    decks = {device: pelgrom_deck(sampling, device) for device in devices}
    key = _digest(dataclasses.asdict(sampling), decks,
                  model_files([PROCESSES["tt"] + MISMATCH]) + osdi_files())
    path = Path(cache_dir) / f"pelgrom-{key}.json"

    if path.exists():
        return _load_mismatch(path, key, devices)

    path.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"pelgrom-{key}-runs-", dir=path.parent))
    jobs = [(device, lambda device=device: _pelgrom_run(sampling, device, decks[device], folder))
            for device in devices]
    results = _run_all(jobs, workers)

    stored = {"key": key, "schema": SCHEMA, "sampling": dataclasses.asdict(sampling),
              "ngspice": ngspice_version(),
              "devices": {device: dataclasses.asdict(results[device]) for device in devices}}
    _write_atomic(path, lambda stream: stream.write(json.dumps(stored, indent=1).encode()))
    shutil.rmtree(folder)
    return {device: results[device] for device in devices}
