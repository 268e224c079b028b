# ----------------------------------------------------------------------------
# extracted.py  switch predictions against the extracted switch cells
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from ..errors import GonlayError
from ..size import compare

HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = "layout"
FIGURES = ("ron_peak_kohm", "ron_vcm_kohm", "pedestal_mv", "droop_mv")
POINT = re.compile(r"^(\S+), ([a-z]+) (-?\d+(?:\.\d+)?)C (\d+(?:\.\d+)?)V$")
NAME = re.compile(r"^[A-Za-z_]\w*$")

VDD_MATCH_V = 1e-6
TEMP_MATCH_C = 1e-9

DEFAULTS = {
    "values": "build/signoff/prims/spec/values.csv",
    "sizing": "build/size/integrator.json",
    "config": "signoff/prims.toml",
    "output": "build/signoff/prims/switches.txt",
}


def _finite(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _temps(temps):
    return ", ".join(f"{temp:g}" for temp in temps)


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    settings: dict        # at-settings of the run, temp as a number
    statistic: str        # empty for a plain run, else "sigma of 40 samples" and the like
    value: float
    unit: str
    netlist: str


def parse_where(text):
    """Corner, at-settings and statistic of a `where` cell such as 'slow temp=-40'."""
    head, comma, statistic = text.partition(", ")
    words = head.split()
    if not words or not NAME.match(words[0]) or (comma and not statistic.strip()):
        raise ValueError(f"where {text!r} is not 'CORNER KEY=VALUE ...'")
    settings = {}
    for word in words[1:]:
        key, equals, setting = word.partition("=")
        if not equals or not NAME.match(key) or not setting or key in settings:
            raise ValueError(f"where {text!r} has {word!r}, which is not one KEY=VALUE")
        settings[key] = setting
    if "temp" in settings:
        try:
            temp = float(settings["temp"])
        except ValueError:
            temp = math.nan
        if not math.isfinite(temp):
            raise ValueError(f"where {text!r} has temp {settings['temp']!r}, not a number")
        settings["temp"] = temp
    return words[0], settings, statistic.strip()


def read_values(path):
    path = Path(path)
    try:
        with path.open(newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream, strict=True))
    except FileNotFoundError:
        raise GonlayError(f"{path} not found; signoff run writes it with the spec rows") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise GonlayError(f"{path} cannot be read: {error}") from None

    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "an empty file"
        raise GonlayError(f"{path} starts with {found!r}, not the header {','.join(HEADER)!r}")

    values, seen = [], set()
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {line}"
        if len(fields) != len(HEADER) or not all(field.strip() for field in fields[:2] + fields[4:]):
            raise GonlayError(f"{where} does not parse as {','.join(HEADER)}: {','.join(fields)!r}")
        row, text, value, unit, netlist = fields
        try:
            corner, settings, statistic = parse_where(text)
        except ValueError as error:
            raise GonlayError(f"{where}: {error}") from None
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise GonlayError(f"{where}: row {row} has value {value!r}, not a finite number")
        key = (row, text, netlist)
        if key in seen:
            raise GonlayError(f"{where}: row {row} at {text!r} on the {netlist} netlist is given twice")
        seen.add(key)
        values.append(Value(row, text, corner, settings, statistic, number, unit, netlist))
    return values


# ----------------------------------------------------------------------------
# sizing predictions
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Switch:
    prediction: compare.Prediction
    cell: str
    process: str
    temp: float
    vdd: float
    schematic: float


def parse_point(point):
    match = POINT.match(point)
    if match is None:
        raise GonlayError(f"prediction point {point!r} is not 'CELL, PROCESS TEMPC VDDV'")
    cell, process, temp, vdd = match.groups()
    return cell, process, float(temp), float(vdd)


def read_sizing(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise GonlayError(f"{path} not found; gonlay size writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GonlayError(f"{path} cannot be read: {error}") from None

    switches = data.get("switches") if isinstance(data, dict) else None
    entries = switches.get("predictions") if isinstance(switches, dict) else None
    if not isinstance(entries, list):
        raise GonlayError(f"{path} has no list switches.predictions")

    found, others = [], []
    for number, entry in enumerate(entries):
        where = f"{path}, switches.predictions[{number}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise GonlayError(f"{where} is not an entry with a name: {entry!r}")
        if entry["name"] not in FIGURES:
            others.append(entry["name"])
            continue
        missing = [key for key in ("point", "unit", "predicted", "tolerance", "measured") if key not in entry]
        if missing:
            raise GonlayError(f"{where} lacks {', '.join(missing)}")
        if not isinstance(entry["point"], str):
            raise GonlayError(f"{where} has point {entry['point']!r}, not a string")
        if not _finite(entry["measured"]):
            raise GonlayError(f"{where} has schematic measurement {entry['measured']!r}, not a finite number")
        cell, process, temp, vdd = parse_point(entry["point"])
        prediction = compare.Prediction(entry["name"], entry["point"], entry["predicted"], entry["unit"],
                                        entry["tolerance"])
        found.append(Switch(prediction, cell, process, temp, vdd, float(entry["measured"])))

    if not found:
        raise GonlayError(f"{path} holds no switch prediction ({', '.join(FIGURES)})")
    return found, others


# ----------------------------------------------------------------------------
# signoff configuration
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float | None


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    temps: tuple | None   # None runs each corner at its own temp
    corners: tuple | None


@dataclass
class Config:
    corners: list
    benches: dict         # bench -> cell
    rows: list


def _load_toml(path, chain):
    path = Path(path)
    if path.resolve() in chain:
        raise GonlayError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise GonlayError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GonlayError(f"{path} cannot be read: {error}") from None
    return data


def _tables(path, root, chain=()):
    """Every [[corner]], [[bench]] and [[spec]] of a configuration and its includes, in order."""
    data = _load_toml(path, chain)
    chain = (*chain, Path(path).resolve())
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise GonlayError(f"{path}: include must be a path or a list of paths, not {included!r}")

    tables = {"corner": [], "bench": [], "spec": []}
    for kind in tables:
        entries = data.get(kind, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise GonlayError(f"{path}: {kind} must be an array of tables")
        tables[kind].extend((path, entry) for entry in entries)

    # include paths count from the project root, as in signoff itself
    for name in included:
        for kind, entries in _tables(Path(root) / name, root, chain).items():
            tables[kind].extend(entries)
    return tables


def _numbers(value, where):
    values = value if isinstance(value, list) else [value]
    if not values or not all(_finite(item) for item in values):
        raise GonlayError(f"{where} must be a number or a list of numbers, not {value!r}")
    return tuple(float(item) for item in values)


def read_config(path, root="."):
    tables = _tables(path, root)

    corners = []
    for source, entry in tables["corner"]:
        name, process, vdd, temp = (entry.get(key) for key in ("name", "process", "vdd", "temp"))
        if not isinstance(name, str) or not isinstance(process, str) or not _finite(vdd) \
                or not (temp is None or _finite(temp)):
            raise GonlayError(f"{source}: corner {entry!r} needs a name, a process and a numeric vdd")
        corners.append(Corner(name, process, float(vdd), None if temp is None else float(temp)))
    if not corners:
        raise GonlayError(f"{path} and its includes hold no [[corner]]")

    benches = {}
    for source, entry in tables["bench"]:
        if not isinstance(entry.get("name"), str):
            raise GonlayError(f"{source}: bench {entry!r} has no name")
        if isinstance(entry.get("cell"), str):
            benches[entry["name"]] = entry["cell"]

    rows = []
    for source, entry in tables["spec"]:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise GonlayError(f"{source}: spec {entry!r} needs a name and a figure BENCH.NAME")

        # mismatch rows hold a statistic, and rows at other settings another condition
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise GonlayError(f"{source}: spec {name} has at = {at!r}, not a table")
        if "samples" in entry or set(at) - {"temp"}:
            continue
        temps = _numbers(at["temp"], f"{source}: at.temp of spec {name}") if "temp" in at else None

        corners_named = entry.get("corners")
        if corners_named is not None and (not isinstance(corners_named, list)
                                          or not all(isinstance(item, str) for item in corners_named)):
            raise GonlayError(f"{source}: spec {name} has corners = {corners_named!r}, not a list of names")
        bench, _, figure_name = figure.partition(".")
        rows.append(Row(name, bench, figure_name, temps,
                        None if corners_named is None else tuple(corners_named)))
    return Config(corners, benches, rows)


# ----------------------------------------------------------------------------
# mapping
# ----------------------------------------------------------------------------
def rows_of(config, cell, figure):
    """Rows that hold one of the cell's benches' figure, in configuration order."""
    found = [row for row in config.rows if row.figure == figure and config.benches.get(row.bench) == cell]
    benches = sorted({row.bench for row in found})
    if len(benches) > 1:
        raise GonlayError(f"{figure} of cell {cell} is held by rows of several benches "
                          f"({', '.join(benches)}), so the prediction has no single row")
    return found


def corner_of(config, switch):
    found = [corner for corner in config.corners
             if corner.process == switch.process and abs(corner.vdd - switch.vdd) <= VDD_MATCH_V]
    if len(found) > 1:
        raise GonlayError(f"corners {', '.join(corner.name for corner in found)} are all "
                          f"{switch.process} at {switch.vdd:g} V")
    return found[0] if found else None


def _unrun(row, corner, temp):
    """Why the row has no run at this corner and temperature, or None."""
    if row.corners is not None and corner.name not in row.corners and corner.process not in row.corners:
        return f"row {row.name} is not run at corner {corner.name}"
    temps = row.temps if row.temps is not None else (corner.temp,)
    if None in temps:
        return f"row {row.name} has no temperature at corner {corner.name}"
    if not any(abs(run - temp) <= TEMP_MATCH_C for run in temps):
        return f"row {row.name} is run at {_temps(temps)} C, not at {temp:g} C"
    return None


def _value_at(extracted, row, corner, temp):
    for value in extracted.get((row.name, corner.name), []):
        run = value.settings.get("temp", corner.temp)
        if run is not None and abs(run - temp) <= TEMP_MATCH_C:
            return value
    return None


def _signoff_corners(config):
    return ", ".join(f"{corner.name} {corner.process} {corner.vdd:g} V" for corner in config.corners)


@dataclass(frozen=True)
class Found:
    switch: Switch
    value: Value


@dataclass(frozen=True)
class Skipped:
    switch: Switch
    reason: str


def match(switches, config, values):
    """Extracted value of every switch prediction at a signoff corner, the rest with a reason."""
    # A cell that no bench takes is an error of the configuration or the sizing, but
    # a figure of a known cell that no row holds is simply never extracted.
    signed = set(config.benches.values())
    unknown = sorted({(switch.prediction.name, switch.cell) for switch in switches if switch.cell not in signed})
    if unknown:
        listed = "; ".join(f"{name} of {cell}" for name, cell in unknown)
        raise GonlayError(f"no bench of the config takes the cell of these predictions: {listed}")

    extracted, other = {}, {}
    for value in values:
        if not value.statistic and set(value.settings) <= {"temp"}:
            runs = extracted if value.netlist == EXTRACTED else other
            runs.setdefault((value.row, value.corner), []).append(value)

    found, skipped, missing = [], [], []
    for switch in switches:
        label = f"{switch.prediction.name} at {switch.prediction.point}"
        if not rows_of(config, switch.cell, switch.prediction.name):
            skipped.append(Skipped(switch, f"no row holds {switch.prediction.name} of {switch.cell}, "
                                           f"so signoff does not simulate it"))
            continue
        corner = corner_of(config, switch)
        if corner is None:
            skipped.append(Skipped(switch, f"{switch.process} at {switch.vdd:g} V is not a signoff "
                                           f"corner ({_signoff_corners(config)})"))
            continue

        # two rows of one figure hold the same runs, so the first with a value serves
        reasons, run_rows, value = [], [], None
        for row in rows_of(config, switch.cell, switch.prediction.name):
            reason = _unrun(row, corner, switch.temp)
            if reason is not None:
                reasons.append(reason)
                continue
            run_rows.append(row)
            value = _value_at(extracted, row, corner, switch.temp)
            if value is not None:
                break

        if not run_rows:
            skipped.append(Skipped(switch, "; ".join(reasons)))
        elif value is None:
            names = " or ".join(row.name for row in run_rows)
            elsewhere = any(_value_at(other, row, corner, switch.temp) is not None for row in run_rows)
            note = " (only other netlists' values)" if elsewhere else ""
            missing.append(f"{label}: row {names} at {corner.name} temp={switch.temp:g}{note}")
        elif value.unit != switch.prediction.unit:
            raise GonlayError(f"{label}: row {value.row} is in {value.unit!r}, the prediction in "
                              f"{switch.prediction.unit!r}")
        else:
            found.append(Found(switch, value))

    if missing:
        raise GonlayError(f"no extracted ({EXTRACTED}) value in the values file for: " + "; ".join(missing))
    if not found:
        raise GonlayError(f"no switch prediction falls on a signoff corner ({_signoff_corners(config)}), "
                          f"so nothing was compared")
    return found, skipped


# ----------------------------------------------------------------------------
# report text
# ----------------------------------------------------------------------------
REPORT_COLUMNS = ("figure", "point", "row", "where", "unit", "predicted", "schematic", "extracted",
                  "tolerance", "deviation", "verdict")
NUMERIC = {"predicted", "schematic", "extracted", "tolerance", "deviation"}


def _line(found, row):
    prediction = row.prediction
    return {
        "figure":    prediction.name,
        "point":     prediction.point,
        "row":       found.value.row,
        "where":     found.value.where,
        "unit":      prediction.unit,
        "predicted": f"{row.predicted:.4g}",
        "schematic": f"{found.switch.schematic:.4g}",
        "extracted": f"{row.measured:.4g}",
        "tolerance": f"{row.tolerance:.4g}",
        "deviation": f"{row.deviation:+.3g}",
        "verdict":   "inside" if row.inside else "OUTSIDE",
    }


def _table(lines):
    lines = [dict(zip(REPORT_COLUMNS, REPORT_COLUMNS)), *lines]
    widths = {column: max(len(line[column]) for line in lines) for column in REPORT_COLUMNS}
    return "\n".join("  ".join(line[column].rjust(widths[column]) if column in NUMERIC
                               else line[column].ljust(widths[column]) for column in REPORT_COLUMNS).rstrip()
                     for line in lines)


def report(found, skipped, rows, others, sources):
    lines = ["Switch predictions of gonlay size against the extracted cells",
             "Tolerances are those that gonlay size held against its schematic runs.", ""]
    lines += [f"  {name:<7} {path}" for name, path in sources.items()]
    lines += ["", _table([_line(entry, row) for entry, row in zip(found, rows)]), ""]

    outside = [(entry, row) for entry, row in zip(found, rows) if not row.inside]
    lines.append(f"Outside their tolerance ({len(outside)} of {len(rows)})")
    for entry, row in outside:
        unit = row.prediction.unit
        lines.append(f"  {row.prediction.name} at {row.prediction.point}: extracted {row.measured:.4g} "
                     f"{unit} in {entry.value.row} at {entry.value.where}, predicted {row.predicted:.4g} "
                     f"+- {row.tolerance:.4g} {unit}, off by {row.deviation:+.3g} {unit}")
    if not outside:
        lines.append("  none")

    lines += ["", f"Not compared ({len(skipped)})"]
    lines += [f"  {entry.switch.prediction.name} at {entry.switch.prediction.point}: {entry.reason}"
              for entry in skipped] or ["  none"]
    if others:
        lines += ["", f"{len(others)} predictions of other cells ({', '.join(sorted(set(others)))}) "
                      f"are not switch figures."]
    return "\n".join(lines) + "\n"


def extracted_report(values, sizing, config, root="."):
    measured = read_values(values)
    switches, others = read_sizing(sizing)
    settings = read_config(config, root)
    found, skipped = match(switches, settings, measured)
    rows = compare.compare([entry.switch.prediction for entry in found],
                           {(entry.switch.prediction.name, entry.switch.prediction.point): entry.value.value
                            for entry in found})
    sources = {"values": values, "sizing": sizing, "config": config}
    return report(found, skipped, rows, others, sources)


def write_atomic(path, text):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    except OSError as error:
        raise GonlayError(f"cannot write {path}: {error}") from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as error:
        Path(temporary).unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise GonlayError(f"cannot write {path}: {error}") from None
        raise


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------
def parser():
    top = argparse.ArgumentParser(prog="python -m gonlay.sim.extracted",
                                  description="switch predictions of gonlay size against extracted runs")
    for name, default in DEFAULTS.items():
        top.add_argument(f"--{name}", default=default)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        text = extracted_report(args.values, args.sizing, args.config)
        write_atomic(args.output, text)
    except GonlayError as error:
        print(f"gonlay.sim.extracted: error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
