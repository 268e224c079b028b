# ----------------------------------------------------------------------------
# switch_kit.py  conductance, charge and leakage of LV MOS switches
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import GonlayError
from ..sim.run import PROCESSES, header, prepare, run
from .compare import columns
from .mos import (DEVICES, SCHEMA, _digest, _pool_width, _read_json, _run_all, _write_atomic,
                  model_files, osdi_files, read_sweep)

# PSP gives PMOS currents in NMOS polarity
POLARITY = {"nmos": 1, "pmos": -1}

# parts of a terminal current, in the sign of ide (into the device, NMOS polarity)
PARTS = ("channel", "junction", "gate", "other")


# ----------------------------------------------------------------------------
# characterisation points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Points:
    conditions: tuple     # (process, temp, vdd)
    lengths_um: tuple
    widths_um: tuple
    vcm: float
    swing: float          # the other side of an off switch, vcm -+ swing
    sense_v: float        # drop across a closed switch for its conductance
    sweep_step: float     # input step of the conductance sweep
    input_lengths_um: tuple
    input_widths_um: tuple
    input_gate_source: tuple  # Vgs of the OTA's input device, its source below vcm
    input_drain_drop: float   # the folding node's Vsd below vdd


def conditions():
    """Every corner and temperature of the specification, and each at both supply ends."""
    found = [(process, temp, vdd) for process, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32))
             for temp in (-40, 27, 85)]
    for process in ("tt", "ss", "ff"):
        for temp in (-40, 27, 85):
            for vdd in (1.08, 1.32):
                if (process, temp, vdd) not in found:
                    found.append((process, temp, vdd))
    return tuple(found)


def points(vcm, swing, fold_vsd):
    return Points(
        conditions        = conditions(),
        lengths_um        = (0.13, 0.2, 0.3, 0.5, 1.0),
        widths_um         = (0.15, 0.5, 1.0, 2.0, 4.0),
        vcm               = vcm,
        swing             = swing,
        sense_v           = 1e-3,
        sweep_step        = 0.01,
        input_lengths_um  = (1, 2, 4, 8),
        input_widths_um   = (1, 4),
        input_gate_source = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35),
        input_drain_drop  = fold_vsd,
    )


def check_points(found):
    if not isinstance(found, Points):
        raise GonlayError(f"points must be a switch_kit.Points, not {type(found).__name__}")
    if not found.conditions:
        raise GonlayError("switch kit points hold no condition")
    for process, temp, vdd in found.conditions:
        if process not in PROCESSES:
            raise GonlayError(f"unknown process corner {process!r}; use one of {', '.join(PROCESSES)}")
        if not 0.5 < vdd < 2:
            raise GonlayError(f"vdd {vdd!r} V is not a supply of the LV devices")
    for name in ("lengths_um", "widths_um", "input_lengths_um", "input_widths_um",
                 "input_gate_source"):
        values = getattr(found, name)
        if not values or any(b <= a for a, b in zip(values, values[1:])):
            raise GonlayError(f"{name} must rise strictly: {values!r}")
    if found.lengths_um[0] < 0.13 or found.widths_um[0] < 0.15:
        raise GonlayError("switch kit points lie below the kit's minimum of 0.15/0.13 um")
    if not 0 < found.swing < found.vcm:
        raise GonlayError(f"the swing {found.swing!r} V must lie between 0 and vcm")


def _tag(condition):
    process, temp, vdd = condition
    return f"{process}_t{temp:g}_v{vdd:g}".replace("-", "m")


def _devices(found):
    return [(kind, length, width) for kind in DEVICES for length in found.lengths_um
            for width in found.widths_um]


def _name(kind, length, width, state=""):
    return f"{kind[0]}{state}_l{length:g}_w{width:g}".replace(".", "p")


def _instance(name, drain, gate, source, bulk, kind, length, width):
    return f"x{name} {drain} {gate} {source} {bulk} {DEVICES[kind]} w={width:g}u l={length:g}u ng=1"


def _vector(name, kind, quantity):
    return f"@n.x{name}.n{DEVICES[kind]}[{quantity}]"


# ----------------------------------------------------------------------------
# conductance and charge sweep
# ----------------------------------------------------------------------------
SWEEP_FILE = "sweep.txt"
SWEPT = ("ids", "idedge", "vth")
CONSTANT = ("lp_cox", "lp_cgov")


def conductance_deck(found, condition):
    process, temp, vdd = condition
    lines = [f"* gonlay switch conductance, {process}, {temp:g} C, {vdd:g} V",
             *header(process=process, temp=temp, vdd=vdd),
             f"vdd vdd 0 dc {vdd:g}",
             "vin in 0 dc 0",
             "edrain drain_mid 0 in 0 1",
             f"vsense drain drain_mid dc {found.sense_v:g}"]

    # every device closed, its drain a little above its source
    for kind, length, width in _devices(found):
        gate, bulk = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
        lines.append(_instance(_name(kind, length, width), "drain", gate, "in", bulk, kind,
                               length, width))

    columns = [_vector(_name(*device), device[0], quantity)
               for device in _devices(found) for quantity in SWEPT + CONSTANT]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines += ["save " + " ".join(columns[start:start + 16]) for start in range(0, len(columns), 16)]
    lines += [f"dc vin 0 {vdd:g} {found.sweep_step:g}",
              f"wrdata {SWEEP_FILE} " + " ".join(columns),
              f"let rows = length({columns[0]})",
              'echo "rows = $&rows"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep_rows(found, vdd):
    return int(round(vdd / found.sweep_step)) + 1


def _conductance_run(found, condition, folder):
    folder = prepare(folder / f"g_{_tag(condition)}")
    figures = run(conductance_deck(found, condition), folder)
    rows = _sweep_rows(found, condition[2])
    if figures.get("rows") != rows:
        raise GonlayError(f"the conductance sweep in {folder} has {figures.get('rows')} points, "
                          f"not {rows}")
    columns = [_vector(_name(*device), device[0], quantity)
               for device in _devices(found) for quantity in SWEPT + CONSTANT]
    table = read_sweep(folder / SWEEP_FILE, columns, rows)
    result = {"vin": table[:, 0].tolist()}
    for index, (kind, length, width) in enumerate(_devices(found)):
        base = 1 + index * len(SWEPT + CONSTANT)
        # PSP swaps the PMOS's inner source and drain here, so the sign is dropped
        current = np.abs(table[:, base] + table[:, base + 1])
        result[_name(kind, length, width)] = {
            "conductance": (current / found.sense_v).tolist(),
            "vth": table[:, base + 2].tolist(),
            "cox": float(table[0, base + 3]),
            "cgov": float(table[0, base + 4]),
        }
    return result


# ----------------------------------------------------------------------------
# leakage
# ----------------------------------------------------------------------------
READ = ("ids", "idedge", "ijd", "ijs", "igd", "igs", "sdint")
STATES = {"lo": -1, "mid": 0, "hi": 1}


def leakage_deck(found, condition):
    process, temp, vdd = condition
    vcm, swing = found.vcm, found.swing
    lines = [f"* gonlay switch leakage, {process}, {temp:g} C, {vdd:g} V",
             *header(process=process, temp=temp, vdd=vdd),
             f"vdd vdd 0 dc {vdd:g}",
             f"vnode node 0 dc {vcm:g}",
             f"vlo lo 0 dc {vcm - swing:g}",
             f"vmid mid 0 dc {vcm:g}",
             f"vhi hi 0 dc {vcm + swing:g}",
             f"vfold fold 0 dc {vdd - found.input_drain_drop:g}"]
    names = []

    # Each device reaches node through its own 0 V source, which gives the
    # terminal current whatever orientation PSP picks for source and drain.
    for kind, length, width in _devices(found):
        off, on, bulk = ("0", "vdd", "0") if kind == "nmos" else ("vdd", "0", "vdd")
        for state in STATES:
            name = _name(kind, length, width, "off" + state)
            lines += [f"vm{name} node n{name} dc 0",
                      _instance(name, f"n{name}", off, state, bulk, kind, length, width)]
            names.append((name, kind))
        name = _name(kind, length, width, "on")
        lines += [f"vm{name} node n{name} dc 0",
                  _instance(name, f"n{name}", on, f"n{name}", bulk, kind, length, width)]
        names.append((name, kind))

    # input devices of the OTA, gate on node, drain on the folding node
    inputs = []
    for step, vgs in enumerate(found.input_gate_source):
        lines.append(f"vtail{step} tail{step} 0 dc {vcm - vgs:g}")
        for length in found.input_lengths_um:
            for width in found.input_widths_um:
                name = _input_name(length, width, step)
                lines += [f"vm{name} node n{name} dc 0",
                          _instance(name, "fold", f"n{name}", f"tail{step}", "0", "nmos", length,
                                    width)]
                inputs.append(name)

    lines += [".control", "op"]
    for name in [name for name, _ in names] + inputs:
        lines += [f"let value = i(vm{name})", f'echo "{name}_into = $&value"']
    for name, kind in names:
        for quantity in READ:
            lines += [f"let value = {_vector(name, kind, quantity)}",
                      f'echo "{name}_{quantity} = $&value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _parts(figures, name, kind, terminals):
    """Parts of the current that the device delivers into node (A).

    PSP may swap source and drain inside (sdint = -1), so the physical
    terminal on node is its inner drain or inner source. The current into an
    inner terminal is +-ids - ij - ig, in NMOS polarity.
    """
    swapped = figures[f"{name}_sdint"] < 0
    channel = junction = gate = 0.0
    for terminal in terminals:
        inner = {"d": "s", "s": "d"}[terminal] if swapped else terminal
        sign = 1 if inner == "d" else -1
        channel += sign * (figures[f"{name}_ids"] + figures[f"{name}_idedge"])
        junction -= figures[f"{name}_ij{inner}"]
        gate -= figures[f"{name}_ig{inner}"]
    total = -figures[f"{name}_into"]
    parts = {"channel": -POLARITY[kind] * channel, "junction": -POLARITY[kind] * junction,
             "gate": -POLARITY[kind] * gate}
    parts["other"] = total - sum(parts.values())
    return parts


def _leakage_run(found, condition, folder):
    folder = prepare(folder / f"leak_{_tag(condition)}")
    figures = run(leakage_deck(found, condition), folder)
    result = {}
    for kind, length, width in _devices(found):
        for state in STATES:
            name = _name(kind, length, width, "off" + state)
            result[name] = _checked(_parts(figures, name, kind, "d"), name, condition)
        name = _name(kind, length, width, "on")
        result[name] = _checked(_parts(figures, name, kind, "ds"), name, condition)
    for step in range(len(found.input_gate_source)):
        for length in found.input_lengths_um:
            for width in found.input_widths_um:
                name = _input_name(length, width, step)
                result[name] = {"gate": -figures[f"{name}_into"]}
    return result


def _input_name(length, width, step):
    return _name("nmos", length, width, f"input{step}")


# The parts that PSP names must add up to the measured terminal current,
# within 5 % or 1 fA, the resolution of the printed figures at -40 C.
OTHER_SHARE = 0.05
OTHER_FLOOR = 1e-15


def _checked(parts, name, condition):
    total = sum(parts.values())
    named = abs(parts["channel"]) + abs(parts["junction"]) + abs(parts["gate"])
    if abs(parts["other"]) > max(OTHER_SHARE * named, OTHER_FLOOR):
        raise GonlayError(f"{name} at {_tag(condition)}: the channel, junction and gate parts "
                          f"leave {parts['other']:.3g} A of {total:.3g} A unexplained")
    return parts


# ----------------------------------------------------------------------------
# cache
# ----------------------------------------------------------------------------
def _decks(found):
    decks = {}
    for condition in found.conditions:
        decks[f"g_{_tag(condition)}"] = conductance_deck(found, condition)
        decks[f"leak_{_tag(condition)}"] = leakage_deck(found, condition)
    return decks


def characterise(found, cache_dir="build/size", workers=None):
    """Switch constants at every condition, from the cache or from ngspice."""
    check_points(found)
    workers = _pool_width(workers)
    decks = _decks(found)
    processes = sorted({condition[0] for condition in found.conditions})
    key = _digest(dataclasses.asdict(found), decks,
                  model_files(PROCESSES[process] for process in processes) + osdi_files())
    path = Path(cache_dir) / f"switch-{key}.json"
    if path.exists():
        return Constants(found, _load(path, key), key)

    path.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"switch-{key}-runs-", dir=path.parent))
    jobs = []
    for condition in found.conditions:
        jobs.append((("g", condition), lambda condition=condition:
                     _conductance_run(found, condition, folder)))
        jobs.append((("leak", condition), lambda condition=condition:
                     _leakage_run(found, condition, folder)))
    results = _run_all(jobs, workers)
    stored = {"key": key, "schema": SCHEMA, "points": dataclasses.asdict(found),
              "conditions": {_tag(condition): {"conductance": results[("g", condition)],
                                               "leakage": results[("leak", condition)]}
                             for condition in found.conditions}}
    _write_atomic(path, lambda stream: stream.write(json.dumps(stored).encode()))
    shutil.rmtree(folder)
    return Constants(found, stored["conditions"], key)


def _load(path, key):
    stored = _read_json(path)
    if not isinstance(stored, dict) or stored.get("key") != key \
            or not isinstance(stored.get("conditions"), dict):
        raise GonlayError(f"cache file {path} does not hold switch constants {key}")
    return stored["conditions"]


# ----------------------------------------------------------------------------
# lookup
# ----------------------------------------------------------------------------
def _width_weights(widths, width):
    """Linear weights over the characterised widths, extended past both ends."""
    if not math.isfinite(width) or width <= 0:
        raise GonlayError(f"switch width {width!r} um is not a width")
    index = int(np.searchsorted(widths, width))
    index = min(max(index, 1), len(widths) - 1)
    low, high = widths[index - 1], widths[index]
    share = (width - low) / (high - low)
    return [(index - 1, 1 - share), (index, share)]


class Constants:
    """Switch constants of every condition, read by device, width and length."""

    def __init__(self, found, conditions, key=""):
        self.points = found
        self.conditions = conditions
        self.key = key

    def _condition(self, condition):
        tag = _tag(condition)
        if tag not in self.conditions:
            raise GonlayError(f"no switch constants at {condition[0]}, {condition[1]:g} C, "
                              f"{condition[2]:g} V; the kit run holds "
                              f"{', '.join(sorted(self.conditions))}")
        return self.conditions[tag]

    def _length(self, length, lengths):
        for value in lengths:
            if abs(value - length) <= 1e-9:
                return value
        raise GonlayError(f"switch length {length:g} um has no kit constants; they are known at "
                          f"{', '.join(f'{value:g}' for value in lengths)} um")

    def _blend(self, table, kind, length, width, state, read):
        length = self._length(length, self.points.lengths_um)
        widths = self.points.widths_um
        total = None
        for index, weight in _width_weights(widths, width):
            entry = table[_name(kind, length, widths[index], state)]
            value = read(entry)
            total = weight * value if total is None else total + weight * value
        return total

    def vin(self, condition):
        return np.array(self._condition(condition)["conductance"]["vin"])

    def conductance(self, condition, kind, length, width):
        """Channel conductance of a closed device against its input (S)."""
        table = self._condition(condition)["conductance"]
        return self._blend(table, kind, length, width, "",
                           lambda entry: np.array(entry["conductance"]))

    def charge(self, condition, kind, length, width, vin):
        """Oxide capacitance over the channel, overlap per side (F) and Vth at the input."""
        table = self._condition(condition)["conductance"]
        axis = self.vin(condition)
        cox = self._blend(table, kind, length, width, "", lambda entry: entry["cox"])
        cgov = self._blend(table, kind, length, width, "", lambda entry: entry["cgov"])
        vth = self._blend(table, kind, length, width, "",
                          lambda entry: float(np.interp(vin, axis, entry["vth"])))
        return cox, cgov, vth

    def leakage(self, condition, kind, length, width, state):
        """Current into the node by part (A): off with the other side lo, mid or hi, or on."""
        if state not in (*(f"off{name}" for name in STATES), "on"):
            raise GonlayError(f"unknown switch state {state!r}")
        table = self._condition(condition)["leakage"]
        return self._blend(table, kind, length, width, state,
                           lambda entry: np.array([entry[part] for part in PARTS]))

    def input_gate(self, condition, length, width, vgs):
        """Current that an OTA input device delivers into its gate node at this Vgs (A)."""
        table = self._condition(condition)["leakage"]
        length = self._length(length, self.points.input_lengths_um)
        steps = self.points.input_gate_source
        if not steps[0] <= vgs <= steps[-1]:
            raise GonlayError(f"input device Vgs {vgs:.3g} V lies outside the kit run's "
                              f"{steps[0]:g} to {steps[-1]:g} V")
        widths = self.points.input_widths_um
        low, high = widths[0], widths[-1]
        found = []
        for step in range(len(steps)):
            narrow = table[_input_name(length, low, step)]["gate"]
            wide = table[_input_name(length, high, step)]["gate"]
            found.append(narrow + (wide - narrow) * (width - low) / (high - low))
        return float(np.interp(vgs, steps, found))


# ----------------------------------------------------------------------------
# printed summary
# ----------------------------------------------------------------------------
SUMMARY_CONDITIONS = tuple(("tt", temp, vdd) for temp in (-40, 27, 85) for vdd in (1.08, 1.32))
SUMMARY_SHARES_AT = ("tt", 85, 1.32)


def summary(constants, width=1.0):
    """Leakage into a node at vcm of one device of the given width, by state, length and condition."""
    found = constants.points
    header = ["device", "state", "L um", *(f"{temp}C {vdd:g}V" for _, temp, vdd in SUMMARY_CONDITIONS),
              "channel/junction/gate at tt 85C 1.32V"]
    rows = [header]
    for kind in DEVICES:
        for state, title in (("offmid", "open"), ("on", "closed")):
            for length in (found.lengths_um[0], found.lengths_um[-1]):
                values = [constants.leakage(condition, kind, length, width, state)
                          for condition in SUMMARY_CONDITIONS]
                parts = constants.leakage(SUMMARY_SHARES_AT, kind, length, width, state)[:3]
                scale = sum(abs(part) for part in parts) or 1.0
                rows.append([kind, title, f"{length:g}",
                             *(f"{value.sum() * 1e12:+.3g}" for value in values),
                             "/".join(f"{100 * abs(part) / scale:.0f}" for part in parts) + " %"])
    return (f"switch leakage into a node at vcm (pA) of one {width:g} um device, the other side "
            f"at vcm, tt\n{columns(rows)}")
