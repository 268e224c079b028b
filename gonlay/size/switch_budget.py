# ----------------------------------------------------------------------------
# switch_budget.py  switch sizing, the delta budget and its benches
# ----------------------------------------------------------------------------
import dataclasses
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..errors import GonlayError
from . import compare, delta, netlist, relations, simulate, step, switch_kit, switches
from . import ota as ota_model

# the compared points of the OTA, and tt at 85 C, where leakage first shows
INTEGRATOR_POINTS = (*ota_model.COMPARED, ota_model.Point("tt", 85, 1.2))
# where injection and leakage pull delta apart most
CHOICE_POINTS = (("ff", -40, 1.32), ("ff", 85, 1.32))

# Tolerances of the switch predictions against ngspice on the sized schematic.
# The pedestal's is the design's split allowance, and delta's that allowance
# and a quarter of the leakage.
TOLERANCES = {
    "ron_peak_kohm":  (0.10, True),
    "ron_vcm_kohm":   (0.10, True),
    "droop_mv":       (0.25, True),
}
HOLD_F = 1e-12
DROOP_S = 10e-6
FLOOR_MV = 0.005       # printed resolution of the smallest figures


def _condition(point):
    return (point.process, point.temp, point.vdd)


def _corner(condition):
    return simulate.corner(*condition)


def _tag(condition):
    return simulate.tag(*condition)


# ----------------------------------------------------------------------------
# the OTA's part of delta
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class OtaPart:
    offset_mv: float      # systematic follower offset
    input_a: float        # current that the inn device delivers into vg
    a0_db: float          # least gain at vcm and vcm -+ the swing
    c_in: float           # input capacitance


def ota_parts(table, ota, kit, conditions):
    """Systematic offset, input current and least gain of the sized OTA at every condition."""
    pair = ota["pair"]
    width = pair.w_um * dict(pair.units)["b"]
    swing = ota.plan.swing
    found = {}
    for condition in conditions:
        point = ota_model.Point(*condition)
        net = ota_model.network(table, ota, point)
        a0_db = min(ota_model.network(table, ota, point.shifted(shift), net.bias).a0_db
                    for shift in (-swing, 0.0, swing))
        vgs = ota.plan.vcm - net.bias.tail
        found[condition] = OtaPart(offset_mv=ota_model.systematic_offset_mv(net),
                                   input_a=kit.input_gate(condition, pair.l_um, width, vgs),
                                   a0_db=a0_db, c_in=net.c_in)
    return found


def delta_limits(parts, c1, c2, gain_error_pct, step_v=step.STEP_V):
    """delta's limit at every condition: what the OTA's finite gain there leaves of the gain-error row (V).

    The raw step carries delta and the static error 1 / (alpha A0), so the two
    together must stay within the row at each condition. A0 is the least of vcm
    and vcm -+ the swing.
    """
    found = {}
    for condition, part in parts.items():
        alpha = relations.feedback_factor(c1, c2, part.c_in)
        found[condition] = step_v * (gain_error_pct / 100 - 1 / (alpha * 10 ** (part.a0_db / 20)))
    return found


def delta_points(kit, chosen, parts, c1, c2, plan, vcm, limits):
    """delta at every condition. The follower offset moves vout by C1/C2 of it each cycle."""
    return {condition: switches.delta_point(kit, condition, chosen, c2,
                                            parts[condition].offset_mv * 1e-3 * c1 / c2,
                                            parts[condition].input_a, plan.split_error, vcm,
                                            limits[condition])
            for condition in parts}


# ----------------------------------------------------------------------------
# cells and their netlists
# ----------------------------------------------------------------------------
def cell_sizes(chosen):
    """Cell name to (switch, positions), and position to cell name."""
    names = switches.cells_of(chosen)
    cells = {}
    for position in switches.POSITIONS:
        cell = names[position.name]
        switch, positions = cells.get(cell, (chosen[position.name], []))
        cells[cell] = (switch, [*positions, position.name])
    return cells, names


def write_cells(chosen, folder, command):
    cells, _ = cell_sizes(chosen)
    folder = Path(folder)
    return {cell: netlist.write_switch(cell, switch, positions, folder / f"{cell}.spice", command)
            for cell, (switch, positions) in cells.items()}


def integrator_job(name, condition, names, c1, c2):
    return simulate.Job(name, "int_zero", _corner(condition), params=(("c1", c1), ("c2", c2)),
                        cells=step.cells_of(names))


# ----------------------------------------------------------------------------
# vg-side choice by the zero-input integrator
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Tried:
    switch: object
    predicted: dict       # condition -> delta in V, ideal OTA
    measured: dict        # condition -> delta in V

    @property
    def worst(self):
        return max(abs(value) for value in self.measured.values())


def choose_vg(kit, plan, candidates, assemble, folder, vcm, c1, c2, command):
    """The candidate whose zero-input integrator drifts least at ff, 1.32 V, -40 and 85 C.

    assemble gives every position's switch with the candidate on the free vg positions.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    tried = []
    for number, switch in enumerate(candidates[:plan.simulated]):
        chosen = assemble(switch)
        cells = write_cells(chosen, folder / f"cells_{number}", command)
        _, names = cell_sizes(chosen)
        jobs = [integrator_job(f"zero_{_tag(condition)}", condition, names, c1, c2)
                for condition in CHOICE_POINTS]
        figures = simulate.run_jobs(jobs, list(cells.values()), folder / f"runs_{number}",
                                    params_fixed=(("vcm", vcm),))
        measured = {condition: _figure(figures, f"zero_{_tag(condition)}", "delta_mv") * 1e-3
                    for condition in CHOICE_POINTS}
        # the ideal OTA has no offset and draws no current from vg
        predicted = {condition: switches.delta_point(kit, condition, chosen, c2, 0.0, 0.0,
                                                     plan.split_error, vcm).delta
                     for condition in CHOICE_POINTS}
        tried.append(Tried(switch, predicted, measured))
    if not tried:
        raise GonlayError("switches.vg.simulated must let at least one candidate run")
    best = min(tried, key=lambda entry: (round(entry.worst, 9), entry.switch.area_um2))
    return best.switch, tried


# ----------------------------------------------------------------------------
# vg-side sizes by the step bench (DR-24)
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class StepTried:
    kind: str             # "one cell" or "s4 alone"
    switch: object        # the tried vg-side size
    chosen: dict          # position -> switch
    names: dict           # position -> cell
    prefix: str           # run names of its step runs
    measured: dict        # condition -> sign -> step errors
    predicted: dict       # condition -> sign -> step.Prediction
    delta_measured: dict  # condition -> delta in V, int_zero with the OTA's measured parts
    lines: list           # predicted delta budget lines
    reasons: tuple        # why it is not taken, empty when it meets everything

    @property
    def worst(self):
        return step.worst_of(self.measured)

    @property
    def met(self):
        return not self.reasons


def step_candidates(plan, base, free_vg):
    """The int_zero choice, then each step width for every free vg-side gate and for s4 alone."""
    found = [("one cell", base, {name: base for name in free_vg})]
    if set(free_vg) != {"s3", "s4", "reset"}:
        return found
    ratio = base.wp / base.wn if base.wn else 0.0
    for kind in ("one cell", "s4 alone"):
        for width in sorted(plan.step_widths):
            if width <= base.wn:
                continue
            switch = switches.check_switch(
                switches.Switch(width, round(round(width * ratio / switches.GRID_UM)
                                             * switches.GRID_UM, 2), base.length),
                "switches.vg.step_widths_um")
            sizes = {name: switch for name in free_vg} if kind == "one cell" \
                else {**{name: base for name in free_vg}, "s4": switch}
            found.append((kind, switch, sizes))
    return found


def choose_by_step(kit, table, ota, plan, base, free_vg, assemble, parts, limits, allotted, ota_netlist,
                   ibias, folder, vcm, c1, c2, command):
    """Every candidate on the step bench and int_zero, and the one taken.

    One cell for s3, s4 and reset is preferred to a separate s4, and within a
    kind the smallest that meets the step error margin, the measured delta and
    the predicted delta budget. None is taken when no candidate meets them.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    entries = []
    for number, (kind, switch, sizes) in enumerate(step_candidates(plan, base, free_vg)):
        chosen = assemble(sizes)
        cells = write_cells(chosen, folder / f"cells_{number}", command)
        _, names = cell_sizes(chosen)
        points = delta_points(kit, chosen, parts, c1, c2, plan, vcm, limits)
        lines = delta.check(points.values(), allotted)
        entries.append((kind, switch, chosen, names, f"c{number}", tuple(cells.values()), points, lines))

    def step_jobs(prefix, names, includes, conditions):
        return [dataclasses.replace(job, params=(*job.params, ("ibias", ibias)), includes=includes)
                for job in step.jobs(prefix, names, conditions)]

    def zero_jobs(prefix, names, includes):
        return [dataclasses.replace(integrator_job(f"{prefix}_zero_{_tag(condition)}", condition, names, c1, c2),
                                    includes=includes)
                for condition in CHOICE_POINTS]

    # Every candidate is first run at the first hard point alone, where s4 is
    # weakest (DR-24). A candidate over the margin there, or over a predicted
    # share, is refused whatever its other points give, so only the others are
    # run at every point. The first candidate, the int_zero choice, is always
    # run in full, because it is kept when none meets the margin.
    screen, rest = step.HARD_POINTS[:1], step.HARD_POINTS[1:]
    first_jobs = [simulate.Job(f"ota_{_tag(condition)}", "ota_mc", _corner(condition),
                               params=(("ibias", ibias),), gate=True) for condition in CHOICE_POINTS]
    for index, (_, _, _, names, prefix, includes, _, _) in enumerate(entries):
        first_jobs += step_jobs(prefix, names, includes, screen if index else step.HARD_POINTS)
        if not index:
            first_jobs += zero_jobs(prefix, names, includes)
    netlists = [ota_netlist, step.cap_netlist()]
    figures = simulate.run_jobs(first_jobs, netlists, folder / "screen", params_fixed=(("vcm", vcm),))

    passed = [index for index, (_, _, _, _, prefix, _, _, lines) in enumerate(entries)
              if index and all(line.met for line in lines)
              and abs(step.worst_of(step.measured(figures, prefix, screen))[0]) <= plan.step_error_max]
    more_jobs = []
    for index in passed:
        _, _, _, names, prefix, includes, _, _ = entries[index]
        more_jobs += step_jobs(prefix, names, includes, rest) + zero_jobs(prefix, names, includes)
    if more_jobs:
        figures.update(simulate.run_jobs(more_jobs, netlists, folder / "runs", params_fixed=(("vcm", vcm),)))

    cycle = 2 * (switches.PHASE_S + switches.GAP_S)
    tried = []
    for index, (kind, switch, chosen, names, prefix, _, points, lines) in enumerate(entries):
        full = not index or index in passed
        measured = step.measured(figures, prefix, step.HARD_POINTS if full else screen)
        deltas = {condition: points[condition].delta for condition in step.HARD_POINTS}
        predicted = step.predictions(kit, table, ota, chosen, deltas, c1, c2, vcm)
        delta_measured = {}
        for condition in CHOICE_POINTS if full else ():
            tag = _tag(condition)
            delta_measured[condition] = (
                _figure(figures, f"{prefix}_zero_{tag}", "delta_mv") * 1e-3
                + _figure(figures, f"ota_{tag}", "offset_mv") * 1e-3 * c1 / c2
                - _figure(figures, f"ota_{tag}", "input_pa") * 1e-12 * cycle / c2)
        reasons = []
        worst, condition, sign = step.worst_of(measured)
        if abs(worst) > plan.step_error_max:
            reasons.append(f"step error {worst:+.3f} % at {switches.label(condition)}")
        for condition, value in delta_measured.items():
            if abs(value) > limits[condition]:
                reasons.append(f"delta {value * 1e3:+.3f} mV at {switches.label(condition)}")
        reasons += [f"{line.what} share {line.value * 1e3:.4f} mV over {line.limit * 1e3:.4g}"
                    for line in lines if not line.met]
        tried.append(StepTried(kind, switch, chosen, names, prefix, measured, predicted,
                               delta_measured, lines, tuple(reasons)))

    taken = None
    for kind in ("one cell", "s4 alone"):
        meeting = [entry for entry in tried if entry.kind == kind and entry.met]
        if meeting:
            taken = min(meeting, key=lambda entry: (entry.switch.area_um2, entry.switch.wn))
            break
    return taken, tried, figures


def step_table(tried, taken, limit):
    header = ("candidate", "s3 s4 reset", *(switches.label(c) for c in step.HARD_POINTS),
              *(f"delta {switches.label(c)}" for c in CHOICE_POINTS), "charge", "leakage", "")
    rows = []
    for entry in tried:
        sizes = " ".join(f"{entry.chosen[name].wn:g}" for name in ("s3", "s4", "reset"))
        cells = []
        for condition in step.HARD_POINTS:
            if condition not in entry.measured:
                cells.append("-")
                continue
            worst = max((entry.measured[condition][sign]["worst"] for sign in step.RUNS), key=abs)
            cells.append(f"{worst:+.3f}")
        shares = {line.what: line for line in entry.lines}
        verdict = "chosen" if entry is taken else ("meets" if entry.met else "; ".join(entry.reasons))
        rows.append((entry.kind, sizes, *cells,
                     *(f"{entry.delta_measured[c] * 1e3:+.4f}" if c in entry.delta_measured else "-"
                       for c in CHOICE_POINTS),
                     f"{shares['charge'].value * 1e3:.4f}", f"{shares['leakage'].value * 1e3:.4f}",
                     verdict))
    return (f"vg-side candidates on int_step_sized, worst step error in % of either sign (within "
            f"{limit:g} %), measured delta in mV and predicted shares in mV; a candidate refused at the "
            f"first point is not run at the others (-)\n"
            + compare.columns([header, *rows]))


def step_comparison(entry):
    """Predicted worst step error of each run beside the bench's, for the compare table."""
    predictions, measured = [], {}
    for condition in step.HARD_POINTS:
        for sign in step.RUNS:
            value = entry.predicted[condition][sign].worst
            point = f"int_step_sized {'+' if sign == 'p' else '-'}0.2 V first, {switches.label(condition)}"
            predictions.append(compare.Prediction("step_error_pct", point, value, "%",
                                                  step.tolerance(value), False))
            measured[("step_error_pct", point)] = entry.measured[condition][sign]["worst"]
    return predictions, measured


def _figure(figures, run, name):
    if run not in figures or name not in figures[run]:
        raise GonlayError(f"run {run} printed no {name}")
    return figures[run][name]


# ----------------------------------------------------------------------------
# comparison on the sized switches
# ----------------------------------------------------------------------------
def comparison_jobs(groups, vcm):
    """tgate_ron, tgate_inj and tgate_leak of every cell at the compared points."""
    jobs = []
    for cell, group in groups.items():
        renames = {"tgate_ron": (("xdut", cell),), "tgate_inj": (("xdut", cell),),
                   "tgate_leak": (("xlow", cell), ("xhigh", cell))}
        for point in ota_model.COMPARED:
            condition = _condition(point)
            for bench, renamed in renames.items():
                params = (("vin", vcm),) if bench == "tgate_inj" and group == "vg" else ()
                jobs.append(simulate.Job(f"{bench}_{cell}_{_tag(condition)}", bench,
                                         _corner(condition), params=params, cells=renamed))
    return jobs


def integrator_jobs(names, c1, c2):
    return [integrator_job(f"zero_{_tag(_condition(point))}", _condition(point), names, c1, c2)
            for point in INTEGRATOR_POINTS]


@dataclass(frozen=True)
class Expected:
    predictions: list
    measured_keys: dict     # (name, point) -> (run, figure)


def switch_predictions(kit, cells, groups, vcm, split_error, chosen, c2):
    """Predictions of every cell's benches and of int_zero, each with its run and figure."""
    found, keys = [], {}

    def add(name, point, value, unit, tolerance, relative, run, figure):
        found.append(compare.Prediction(name, point, value, unit, tolerance, relative))
        keys[(name, point)] = (run, figure)

    for cell, (switch, _) in cells.items():
        group = groups[cell]
        for point in ota_model.COMPARED:
            condition = _condition(point)
            where = f"{cell}, {point.label}"
            if group == "input":
                value, _ = switches.ron_peak(kit, condition, switch)
                add("ron_peak_kohm", where, value / 1e3, "kohm", *TOLERANCES["ron_peak_kohm"],
                    f"tgate_ron_{cell}_{_tag(condition)}", "ron_peak_kohm")
            value = switches.ron_at(kit, condition, switch, vcm)
            if math.isfinite(value):
                add("ron_vcm_kohm", where, value / 1e3, "kohm", *TOLERANCES["ron_vcm_kohm"],
                    f"tgate_ron_{cell}_{_tag(condition)}", "ron_vcm_kohm")
            node = vcm if group == "vg" else condition[2] / 2
            residue = switches.pedestal_charge(kit, condition, switch, node) / HOLD_F * 1e3
            bare = switches.pedestal_charge(kit, condition, switch, node, dummies=False) / HOLD_F * 1e3
            add("pedestal_mv", where, residue, "mV", split_error * abs(bare) + FLOOR_MV, False,
                f"tgate_inj_{cell}_{_tag(condition)}", "pedestal_mv")
            low, high = switches.droop(kit, condition, switch, HOLD_F, DROOP_S)
            value = (low if abs(low) >= abs(high) else high) * 1e3
            tolerance, _ = TOLERANCES["droop_mv"]
            add("droop_mv", where, value, "mV", tolerance * abs(value) + FLOOR_MV, False,
                f"tgate_leak_{cell}_{_tag(condition)}", "droop_mv")

    for point in INTEGRATOR_POINTS:
        condition = _condition(point)
        # the ideal OTA of int_zero has no offset and draws no current from vg
        predicted = switches.delta_point(kit, condition, chosen, c2, 0.0, 0.0, split_error, vcm)
        tolerance = predicted.allowance + 0.25 * abs(predicted.leakage) + FLOOR_MV * 1e-3
        add("delta_mv", f"int_zero, {point.label}", predicted.delta * 1e3, "mV", tolerance * 1e3,
            False, f"zero_{_tag(condition)}", "delta_mv")
    return Expected(found, keys)


# The input device's gate current is exponential in its Vgs, which the OTA
# model gives to a few millivolts.
INPUT_TOLERANCE = (0.5, 0.5e-12)


def with_ota_input(expected, parts):
    """The OTA's input current into vg at the integrator's points, against ota_mc."""
    found, keys = list(expected.predictions), dict(expected.measured_keys)
    share, floor = INPUT_TOLERANCE
    for point in INTEGRATOR_POINTS:
        condition = _condition(point)
        value = parts[condition].input_a
        found.append(compare.Prediction("ota_input_pa", f"ota_fc, {point.label}", value * 1e12,
                                        "pA", (share * abs(value) + floor) * 1e12, False))
        keys[("ota_input_pa", f"ota_fc, {point.label}")] = (f"ota_{_tag(condition)}", "input_pa")
    return Expected(found, keys)


def measurements(expected, figures):
    return {key: _figure(figures, run, figure)
            for key, (run, figure) in expected.measured_keys.items()}


def step_report(tried, taken, plan, compared):
    def runs(entry):
        return {switches.label(condition): {
                    ("+0.2 V first" if sign == "p" else "-0.2 V first"): {
                        "steps_v": list(step.RUNS[sign]),
                        "measured_pct": list(entry.measured[condition][sign]["steps"]),
                        "measured_worst_pct": entry.measured[condition][sign]["worst"],
                        "predicted_pct": list(entry.predicted[condition][sign].errors),
                        "predicted_worst_pct": entry.predicted[condition][sign].worst,
                        "predicted_static_pct": entry.predicted[condition][sign].static_pct,
                        "predicted_settle_pct": entry.predicted[condition][sign].settle_pct,
                        "predicted_delta_mv": entry.predicted[condition][sign].pedestal_mv}
                    for sign in step.RUNS}
                for condition in step.HARD_POINTS if condition in entry.measured}

    worst, condition, _ = step.worst_of(taken.measured)
    return {
        "bench": f"benches/{step.BENCH}.sp", "cap_cell": str(step.CAP_CELL),
        "row_pct": {"min": -0.5, "max": 0.5},
        "margin": {"max_pct": plan.step_error_max,
                   "reason": "a fifth of the gain_error row kept for the drawn core's parasitics"},
        "prediction": "finite DC gain of the OTA model, the pedestal per cycle and a single RC "
                      "of s4 and s2 at vcm with C1; not s4 conducting near its threshold",
        "tolerance_pct": {"fixed": step.TOLERANCE_PCT, "share": step.TOLERANCE_SHARE},
        "chosen": {"kind": taken.kind,
                   "wn_um": {name: taken.chosen[name].wn for name in ("s3", "s4", "reset")},
                   "worst_pct": worst, "worst_point": switches.label(condition)},
        "candidates": [{"kind": entry.kind, "switch": entry.switch.label(),
                        "wn_um": {name: entry.chosen[name].wn for name in ("s3", "s4", "reset")},
                        "cells": dict(entry.names), "chosen": entry is taken, "met": entry.met,
                        "reasons": list(entry.reasons), "runs": runs(entry),
                        "delta_measured_mv": {switches.label(c): value * 1e3
                                              for c, value in entry.delta_measured.items()},
                        "shares_mv": {line.what: line.value * 1e3 for line in entry.lines}}
                       for entry in tried],
    }


# ----------------------------------------------------------------------------
# the switch part of gonlay size
# ----------------------------------------------------------------------------
@dataclass
class Sized:
    devices: dict
    report: dict
    delta: dict
    netlists: dict         # cell -> netlist in the work folder
    misses: list


def _table(header, rows):
    return compare.columns([header, *rows])


def _mv(value):
    return f"{value * 1e3:+.4f}"


def size(values, plan, switch_plan, allotted, rows, table, evaluation, ota_netlist, kit_cache, work,
         command):
    c1, c2, vcm = values["cs"], values["ci"], plan.vcm
    kit = switch_kit.characterise(switch_kit.points(vcm, plan.swing, plan.fold_vsd), kit_cache)
    conditions = switch_kit.conditions()
    misses = []

    # input switches against the Ron row
    limit, settling = switches.input_ron_limit(rows, c1, values["fc"], switch_plan)
    fixed = {position.name: switch_plan.fixed_switch(position.name)
             for position in switches.POSITIONS if switch_plan.fixed_switch(position.name)}
    free_input = [position.name for position in switches.POSITIONS
                  if position.group == "input" and position.name not in fixed]
    input_switch = switches.size_input(kit, switch_plan, limit, conditions) if free_input else None

    # vg-side switches for Ron at vcm and leakage, chosen on the zero-input integrator
    free_vg = [position.name for position in switches.POSITIONS
               if position.group == "vg" and position.name not in fixed]

    def assemble(vg_switch):
        chosen = dict(fixed)
        for name in free_input:
            chosen[name] = input_switch
        for name in free_vg:
            chosen[name] = vg_switch
        return chosen

    tried = []
    if free_vg:
        candidates = switches.vg_candidates(kit, switch_plan, conditions, vcm)
        vg_switch, tried = choose_vg(kit, switch_plan, candidates, assemble, Path(work) / "candidates",
                                     vcm, c1, c2, command)
    else:
        vg_switch = None

    # the vg-side gates again on a 0.2 V step of either sign through the sized OTA
    def assemble_sizes(sizes):
        chosen = assemble(vg_switch)
        chosen.update(sizes)
        return chosen

    # delta's limit at each condition, and the allotment within the least of them.
    # A designer's fixed OTA can leave less than the allotment, and then the miss
    # is listed.
    parts = ota_parts(table, evaluation.ota, kit, conditions)
    delta_limit = delta_limits(parts, c1, c2, rows["gain_error"]["max"])
    least = min(delta_limit, key=delta_limit.get)
    if sum(allotted.values()) > delta_limit[least] * (1 + 1e-9):
        message = (f"delta_allotment_mv adds up to {sum(allotted.values()) * 1e3:.4g} mV, more "
                   f"than the {delta_limit[least] * 1e3:.4g} mV that the OTA's gain at "
                   f"{switches.label(least)} leaves delta of the gain_error row")
        if not any(role.fixed for _, role in evaluation.ota.roles):
            raise GonlayError(message)
        misses.append(message)

    base = vg_switch if free_vg else fixed["s4"]
    taken, step_tried, step_figures = choose_by_step(
        kit, table, evaluation.ota, switch_plan, base, free_vg, assemble_sizes, parts, delta_limit,
        allotted, ota_netlist, plan.ibias, Path(work) / "step_candidates", vcm, c1, c2, command)
    step_text = step_table(step_tried, taken, switch_plan.step_error_max)
    # A designer's fixed OTA or switch sizes can put the row out of reach, and
    # then the int_zero choice is kept and the miss listed.
    ota_fixed = [name for name, role in evaluation.ota.roles if role.fixed]
    if taken is None:
        if free_vg and not ota_fixed:
            print(step_text)
            raise GonlayError(f"gain_error: no vg-side candidate keeps the step error within "
                              f"{switch_plan.step_error_max:g} % at every hard point with delta "
                              f"and its allotment met")
        taken = step_tried[0]
        misses += [f"step bench with the fixed sizes: {reason}" for reason in taken.reasons]
    chosen = taken.chosen
    cells, names = cell_sizes(chosen)
    groups = {cell: next(position.group for position in switches.POSITIONS
                         if position.name in positions)
              for cell, (_, positions) in cells.items()}

    # delta at every condition
    points = delta_points(kit, chosen, parts, c1, c2, switch_plan, vcm, delta_limit)
    lines = delta.check(points.values(), allotted)
    ota_worst = max(abs(point.ota) for point in points.values())

    # predicted figures of every cell
    figures = {cell: switches.figures(kit, switch, vcm,
                                      (lambda condition: vcm) if groups[cell] == "vg"
                                      else (lambda condition: condition[2] / 2), conditions)
               for cell, (switch, _) in cells.items()}
    for cell, found in figures.items():
        if groups[cell] == "input" and found.ron_peak > limit:
            misses.append(f"tgate_ron_peak: {cell} predicted {found.ron_peak / 1e3:.4g} kohm at "
                          f"{found.ron_peak_at}, limit {limit / 1e3:.4g} kohm")
        # the reset gate has the whole reset to settle in, not a phase in series with s1
        transfers = set(cells[cell][1]) & {"s3", "s4"}
        if groups[cell] == "vg" and transfers and found.ron_vcm > switch_plan.vg_ron_max:
            misses.append(f"vg-side Ron at vcm: {cell} predicted {found.ron_vcm / 1e3:.4g} kohm at "
                          f"{found.ron_vcm_at}, limit {switch_plan.vg_ron_max / 1e3:.4g} kohm")
    misses += [f"delta budget: {line.what} {line.value * 1e3:.4g} mV at {line.label}, "
               f"allotted {line.limit * 1e3:.4g} mV" for line in lines if not line.met]

    # the sized switches on their benches and on the zero-input integrator
    netlists = write_cells(chosen, Path(work) / "switches", command)
    jobs = comparison_jobs(groups, vcm) + integrator_jobs(names, c1, c2)
    measured_figures = simulate.run_jobs(jobs, list(netlists.values()), Path(work) / "switch_runs",
                                         params_fixed=(("vcm", vcm),))

    # the sized OTA's own offset and input current at the same points
    ota_jobs = [simulate.Job(f"ota_{_tag(_condition(point))}", "ota_mc", _corner(_condition(point)),
                             gate=True) for point in INTEGRATOR_POINTS]
    ota_figures = simulate.run_jobs(ota_jobs, ota_netlist, Path(work) / "ota_input_runs",
                                    params_fixed=(("vcm", vcm), ("ibias", plan.ibias)))

    expected = switch_predictions(kit, cells, groups, vcm, switch_plan.split_error, chosen, c2)
    expected = with_ota_input(expected, parts)
    step_expected, step_measured = step_comparison(taken)
    compared = compare.compare([*expected.predictions, *step_expected],
                               {**measurements(expected, {**measured_figures, **ota_figures}),
                                **step_measured})
    outside = compare.mismatches(compared)
    misses += [f"prediction outside tolerance: {row.prediction.name} at {row.prediction.point} "
               f"predicted {row.predicted:.4g}, measured {row.measured:.4g} {row.prediction.unit}"
               for row in outside]

    cycle = 2 * (switches.PHASE_S + switches.GAP_S)
    measured = {}
    for point in INTEGRATOR_POINTS:
        condition = _condition(point)
        tag = _tag(condition)
        switch_part = _figure(measured_figures, f"zero_{tag}", "delta_mv") * 1e-3
        ota = _figure(ota_figures, f"ota_{tag}", "offset_mv") * 1e-3 * c1 / c2
        through = -_figure(ota_figures, f"ota_{tag}", "input_pa") * 1e-12 * cycle / c2
        measured[condition] = {"switches": switch_part, "ota": ota, "ota_input": through,
                               "delta": switch_part + ota + through}
        if abs(measured[condition]["delta"]) > delta_limit[condition]:
            misses.append(f"delta: {measured[condition]['delta'] * 1e3:.4g} mV at "
                          f"{switches.label(condition)} from the zero-input integrator with the "
                          f"OTA's offset and input current, over {delta_limit[condition] * 1e3:.4g} mV")

    # The pair keeps what the OTA's systematic offset leaves of its share, taken
    # at the worse of the prediction and the compared points' measurement.
    ota_measured = max(abs(found["ota"]) for found in measured.values())
    ota_used = max(ota_worst, ota_measured)
    pair_max_mv = (allotted["ota"] - ota_used) * c2 / c1 * 1e3
    if pair_max_mv <= 0:
        misses.append(f"pair_offset: the OTA's systematic offset uses {ota_used * 1e3:.4g} mV "
                      f"of its {allotted['ota'] * 1e3:.4g} mV, so the pair has none left")

    # The vg-side gates' droop row keeps what the OTA's input current leaves of
    # the leakage share, taken at the worse of prediction and measurement.
    input_used = max([abs(point.ota_input) for point in points.values()]
                     + [abs(found["ota_input"]) for found in measured.values()])
    droop_max_mv = switches.droop_limit(allotted["leakage"], input_used, c2) * 1e3
    if droop_max_mv <= 0:
        misses.append(f"droop: the OTA's input current uses {input_used * 1e3:.4g} mV of the "
                      f"{allotted['leakage'] * 1e3:.4g} mV leakage share, so the vg-side gates have none left")

    # ---- printed tables
    print(switch_kit.summary(kit))
    print()
    print(f"switches: the input switches' Ron limit is {limit / 1e3:.4g} kohm (the row, or "
          f"{settling / 1e3:.4g} kohm to settle C1 to {switch_plan.settle_error * 100:g} % in "
          f"{switch_plan.settle_share:g} of a phase), held to {switch_plan.input_ron_share:g} of it; "
          f"the vg side to {switch_plan.vg_ron_max / 1e3:.4g} kohm at vcm, held to "
          f"{switch_plan.vg_ron_share:g} of it")
    header = ("position", "between", "phase", "cell", "Wn um", "Wp um", "L um", "dummies",
              "Ron peak", "Ron at vcm", "pedestal, ff", "leakage at 85 C")
    table_rows = []
    for position in switches.POSITIONS:
        switch = chosen[position.name]
        cell = names[position.name]
        found = figures[cell]
        dummies = " ".join(f"{kind[0]} 2x{width / 2:g}" for kind, width in switch.devices)
        peak = "open near a rail" if not math.isfinite(found.ron_peak) or found.ron_peak > 1e9 \
            else f"{found.ron_peak / 1e3:.4g} k, {found.ron_peak_at}"
        table_rows.append((position.name, position.between, position.phase, cell, f"{switch.wn:g}",
                           f"{switch.wp:g}", f"{switch.length:g}", dummies, peak,
                           f"{found.ron_vcm / 1e3:.4g} k, {found.ron_vcm_at}",
                           f"{found.pedestal * 1e3:+.4f} mV ({found.uncompensated * 1e3:+.3f} bare), "
                           f"{found.pedestal_at}",
                           f"{found.leakage * 1e12:+.3g} pA, {found.leakage_at}"))
    print(_table(header, table_rows))
    if tried:
        print()
        print("vg-side candidates on the zero-input integrator, ideal OTA (delta in mV)")
        header = ("candidate", *(f"predicted {switches.label(c)}" for c in CHOICE_POINTS),
                  *(f"measured {switches.label(c)}" for c in CHOICE_POINTS), "")
        print(_table(header, [(entry.switch.label(),
                               *(_mv(entry.predicted[c]) for c in CHOICE_POINTS),
                               *(_mv(entry.measured[c]) for c in CHOICE_POINTS),
                               "chosen" if entry.switch == vg_switch else "") for entry in tried]))
    print()
    print(step_text)
    print()
    print(f"delta at zero input per cycle (mV), the charge with its allowance for an unequal split")
    header = ("point", "ota", "charge", "allowance", "switch leakage", "ota input", "delta",
              "worst", "limit")
    print(_table(header, [(point.label, _mv(point.ota), _mv(point.charge), f"{point.allowance * 1e3:.4f}",
                           _mv(point.leakage - point.ota_input), _mv(point.ota_input),
                           _mv(point.delta), f"{point.worst * 1e3:.4f}",
                           f"{point.limit * 1e3:.4f}") for point in points.values()]))
    print()
    header = ("share", "worst point", "value", "allotted", "margin", "")
    print(_table(header, [(line.what, line.label, f"{line.value * 1e3:.4f} mV",
                           f"{line.limit * 1e3:.4g} mV", f"{line.margin * 1e3:+.4f} mV",
                           "" if line.met else "MISSED") for line in lines]))
    print(f"pair_offset tightened to +-{pair_max_mv:.4g} mV: the OTA's allotment less its "
          f"systematic share, {ota_worst * 1e3:.4g} mV predicted and {ota_measured * 1e3:.4g} mV "
          f"measured, over C1/C2")
    print(f"droop of a vg-side gate tightened to +-{droop_max_mv:.4g} mV in tgate_leak: the leakage "
          f"allotment less the OTA's input current ({input_used * 1e3:.4g} mV per cycle), over "
          f"{switches.vg_terminal_seconds() * 1e6:.4g} us of vg-side terminals per cycle")
    print()
    print("delta at the compared points (mV), predicted and measured: switches from int_zero with "
          "an ideal OTA, the OTA's offset and input current from ota_mc")
    header = ("point", "ota", "", "switch charge and leakage", "", "ota input", "", "delta", "")
    five = [("", "predicted", "measured", "predicted", "measured", "predicted", "measured",
             "predicted", "measured")]
    for condition, found in measured.items():
        point = points[condition]
        switch_part = point.charge + point.leakage - point.ota_input
        five.append((point.label, _mv(point.ota), _mv(found["ota"]), _mv(switch_part),
                     _mv(found["switches"]), _mv(point.ota_input), _mv(found["ota_input"]),
                     _mv(point.delta), _mv(found["delta"])))
    print(_table(header, five))
    print()
    print("switch predictions against ngspice on the sized switches")
    print(compare.table(compared))

    # ---- report
    devices_found, positions = {}, {}
    for position in switches.POSITIONS:
        switch = chosen[position.name]
        devices_found[position.name] = {
            "cell": names[position.name], "wn_um": switch.wn, "wp_um": switch.wp,
            "l_um": switch.length, "fixed": position.name in fixed,
            "dummies": {kind: {"count": 2, "w_um": width / 2, "gate": "opposite phase"}
                        for kind, width in switch.devices}}
        found = figures[names[position.name]]
        positions[position.name] = {
            "between": position.between, "phase": position.phase, "a": position.a,
            "b": position.b, "cell": names[position.name],
            "ron_peak_kohm": found.ron_peak / 1e3 if found.ron_peak < 1e9 else None,
            "ron_peak_point": found.ron_peak_at if found.ron_peak < 1e9 else None,
            "ron_vcm_kohm": found.ron_vcm / 1e3, "ron_vcm_point": found.ron_vcm_at,
            "pedestal_mv": found.pedestal * 1e3, "pedestal_bare_mv": found.uncompensated * 1e3,
            "pedestal_point": found.pedestal_at,
            "leakage_pa": found.leakage * 1e12, "leakage_point": found.leakage_at,
            "leakage_parts_pa": dict(zip(("channel", "junction", "gate"),
                                         (value * 1e12 for value in found.parts)))}
    report = {
        "input_ron_limit_kohm": limit / 1e3, "settling_ron_kohm": settling / 1e3,
        "vg_ron_vcm_max_kohm": switch_plan.vg_ron_max / 1e3,
        "split_error": switch_plan.split_error,
        "kit": {"key": kit.key, "conditions": [switches.label(c) for c in conditions]},
        "positions": positions,
        "tried": [{"switch": entry.switch.label(),
                   "predicted_mv": {switches.label(c): v * 1e3 for c, v in entry.predicted.items()},
                   "measured_mv": {switches.label(c): v * 1e3 for c, v in entry.measured.items()}}
                  for entry in tried],
        "predictions": [{"name": row.prediction.name, "point": row.prediction.point,
                         "unit": row.prediction.unit, "predicted": float(row.predicted),
                         "tolerance": float(row.tolerance), "measured": float(row.measured),
                         "inside": bool(row.inside)} for row in compared],
        "step_error": step_report(step_tried, taken, switch_plan, compared),
    }
    delta_report = {
        "limits_mv": {point.label: point.limit * 1e3 for point in points.values()},
        "least_limit": {"point": switches.label(least), "mv": delta_limit[least] * 1e3},
        "allotment_mv": {share: value * 1e3 for share, value in allotted.items()},
        "points": [{"point": point.label, "ota_mv": point.ota * 1e3,
                    "charge_mv": point.charge * 1e3, "allowance_mv": point.allowance * 1e3,
                    "leakage_mv": point.leakage * 1e3, "ota_input_mv": point.ota_input * 1e3,
                    "ota_input_pa": parts[condition].input_a * 1e12,
                    "delta_mv": point.delta * 1e3, "worst_mv": point.worst * 1e3}
                   for condition, point in points.items()],
        "lines": [{"share": line.what, "point": line.label, "value_mv": line.value * 1e3,
                   "limit_mv": line.limit * 1e3, "margin_mv": line.margin * 1e3,
                   "met": bool(line.met)} for line in lines],
        "measured_mv": {switches.label(c): {name: value * 1e3 for name, value in found.items()}
                        for c, found in measured.items()},
        "ota_share_mv": {"predicted": ota_worst * 1e3, "measured": ota_measured * 1e3},
        "pair_offset_max_mv": pair_max_mv,
        "droop_max_mv": droop_max_mv,
        "ota_input_used_mv": input_used * 1e3,
    }
    return Sized(devices=devices_found, report=report, delta=delta_report, netlists=netlists,
                 misses=misses)
