# ----------------------------------------------------------------------------
# integrator.py  gonlay size integrator
# ----------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

from .. import __version__, design as design_file
from ..errors import GonlayError
from ..units import fraction, positive, quantity
from . import budget, compare, delta, mos, netlist, relations, simulate, switch_budget
from . import ota as ota_model
from . import switches, worked

# tolerances of the predictions against ngspice on the same schematic
TOLERANCES = {
    "a0_db":                (3.0, False),
    "phase_margin_deg":     (6.0, False),
    "crossover_hz":         (0.25, True),
    "systematic_offset_mv": (0.1, False),
    "supply_ua":            (0.05, True),
    "offset_sigma_mv":      (0.30, True),
}
UNITS = {"a0_db": "dB", "phase_margin_deg": "deg", "crossover_hz": "Hz",
         "systematic_offset_mv": "mV", "supply_ua": "uA", "offset_sigma_mv": "mV",
         "offset_mean_mv": "mV"}


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def inputs(args):
    values = {"cs": positive(quantity(args.cs, "--cs"), "--cs"),
              "ci": positive(quantity(args.ci, "--ci"), "--ci"),
              "fc": positive(quantity(args.fc, "--fc"), "--fc"),
              "eps": fraction(quantity(args.eps, "--eps"), "--eps"),
              "itot": positive(quantity(args.itot, "--itot"), "--itot")}
    return values


# ----------------------------------------------------------------------------
# predictions
# ----------------------------------------------------------------------------
def predictions(evaluation):
    """The compared points' figures, read from the budget's own analysis."""
    plan = evaluation.ota.plan
    found = []

    def add(name, point, value):
        tolerance, relative = TOLERANCES[name]
        found.append(compare.Prediction(name, point, value, UNITS[name], tolerance, relative))

    for point in ota_model.COMPARED:
        for shift in (-plan.swing, 0.0, plan.swing):
            label = point.shifted(shift).label
            add("a0_db", label, evaluation.networks[label].a0_db)
        result = evaluation.loops[point.label]
        add("phase_margin_deg", point.label, result.phase_margin_deg)
        add("crossover_hz", point.label, result.crossover_hz)
        add("systematic_offset_mv", point.label,
            ota_model.systematic_offset_mv(evaluation.networks[point.label]))
        add("supply_ua", point.label, plan.supply_current * 1e6)

    typical = ota_model.TYPICAL.label
    sigma = evaluation.offset.total_mv
    add("offset_sigma_mv", typical, sigma)

    # the mean of 40 samples wanders by sigma / sqrt(40) about the systematic offset
    mean = ota_model.systematic_offset_mv(evaluation.networks[typical])
    found.append(compare.Prediction("offset_mean_mv", typical, mean, "mV",
                                    3 * sigma / math.sqrt(simulate.SAMPLES) + 0.1, False))
    return found


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
# budget rows and the measurement that shows each on the schematic
MEASURED_AS = {"ota_dc_gain": "a0_db", "static error": "a0_db", "gain_error": "a0_db",
               "phase_margin": "phase_margin_deg", "ota_offset_sigma": "offset_sigma_mv"}


def measured_line(line, measured):
    """The simulated value of a budget line, where its point was simulated."""
    name = MEASURED_AS.get(line.row)
    if line.row == "supply_current":
        return max(value for (found, _), value in measured.items() if found == "supply_ua")
    return measured.get((name, line.point))


def budget_table(lines, measured):
    header = ("row", "figure", "point", "predicted", "measured", "limit", "margin", "")
    rows = [header]
    for line in lines:
        bound = "max" if line.upper else "min"
        found = measured_line(line, measured)
        rows.append((line.row, line.what, line.point, f"{line.value:.4g} {line.unit}",
                     "" if found is None else f"{found:.4g} {line.unit}",
                     f"{bound} {line.limit:.4g} {line.unit}", f"{line.margin:+.3g} {line.unit}",
                     "" if line.met else "MISSED"))
    return compare.columns(rows)


def devices(ota):
    """Per role the drawn sizes, for the primitives and gonlay block."""
    found = {}
    for name, role in ota.roles:
        found[name] = {"kind": role.kind, "model": netlist.MODELS[role.kind], "w_um": role.w_um,
                       "l_um": role.l_um, "ng": role.fingers, "units": dict(role.units),
                       "unit_count": role.total_units, "order": role.order, "fixed": role.fixed}
    return found


def cascode_gates(evaluation):
    # stacked: the cascodes' gates are the reference's own drain; port: driven from outside the mirror
    gates = {"bias_cascode": ("ibias pin, the stacked reference diode", "stacked"),
             "fold_cascode": ("pmos_cascode_gate, from the triode generator", "port"),
             "load_cascode": ("mirror_in, the diode-connected side a", "stacked")}
    found = {name: {"node": node, "gate": gate, "volts": {}} for name, (node, gate) in gates.items()}
    for point in ota_model.COMPARED:
        bias = evaluation.networks[point.label].bias
        found["bias_cascode"]["volts"][point.label] = round(bias.bias_cascode_gate, 4)
        found["fold_cascode"]["volts"][point.label] = round(bias.pmos_cascode_gate, 4)
        found["load_cascode"]["volts"][point.label] = round(bias.mirror_in, 4)
    return found


# ----------------------------------------------------------------------------
# the command
# ----------------------------------------------------------------------------
def size(args, command):
    values = inputs(args)
    design = design_file.load(args.design)
    plan = ota_model.plan(design, source=args.design)
    switch_plan = switches.plan(design, source=args.design)
    # the allotment is held to delta's limits once the OTA is sized
    allotted = delta.allotment(design.get("delta_allotment_mv"))
    rows = budget.limits()
    goal = budget.targets(values["cs"], values["ci"], values["fc"], values["eps"], values["itot"],
                          rows)

    current = budget.current_line(plan, goal)
    if not current.met:
        raise GonlayError(f"supply_current: the OTA needs {current.value:.3g} uA with ibias, more "
                          f"than the {current.limit:.3g} uA left of --itot {values['itot'] * 1e6:g} uA "
                          f"after the {plan.current_margin:g} held back")

    print(worked.report())
    print()
    table = mos.characterise(args.cache)
    mismatch = {device: found.a_vt_mv_um for device, found in mos.pelgrom(args.cache).items()}

    # alpha includes the OTA's own input capacitance once the pair is known
    choice = budget.choose(plan, table, mismatch, goal)
    c_in = choice.evaluation.networks[ota_model.TYPICAL.label].c_in
    goal = budget.targets(values["cs"], values["ci"], values["fc"], values["eps"], values["itot"],
                          rows, c_in=c_in)
    choice = budget.choose(plan, table, mismatch, goal)
    evaluation = choice.evaluation
    lines = [*evaluation.lines, current]
    fixed = [name for name, role in evaluation.ota.roles if role.fixed]
    if not evaluation.met and not fixed:
        worst = evaluation.worst
        raise GonlayError(f"{worst.row}: no choice of the {choice.tried} length sets reaches "
                          f"{worst.limit:.4g} {worst.unit} ({worst.what} at {worst.point}); the "
                          f"best gives {worst.value:.4g} {worst.unit}")

    print(f"alpha = {goal.alpha:.4f} with Cin {c_in * 1e15:.1f} fF, A0 for eps {values['eps']:g}: "
          f"{goal.a0_static_db:.2f} dB, A0 for the gain error row: {goal.a0_gain_error_db:.2f} dB, "
          f"GBW at least {goal.gbw_min_hz / 1e3:.1f} kHz")
    print(f"{choice.tried} length sets tried"
          + (f"; fixed by the designer: {', '.join(fixed)}" if fixed else ""))

    # simulate the sized schematic before anything is written where make looks
    work = Path(args.cache) / "compare"
    work.mkdir(parents=True, exist_ok=True)
    command_text = command
    draft = netlist.write(evaluation.ota, work / "ota_fc.spice", command_text)
    expected = predictions(evaluation)
    figures = simulate.run_jobs(simulate.comparison_jobs(ota_model.COMPARED, plan.swing), draft,
                                work / "runs",
                                params_fixed=(("vcm", plan.vcm), ("ibias", plan.ibias)))
    measured = simulate.measurements(figures, ota_model.COMPARED, plan.swing)
    compared = compare.compare(expected, measured)
    outside = compare.mismatches(compared)
    print(budget_table(lines, measured))
    print()
    print("prediction against ngspice on the sized schematic")
    print(compare.table(compared))
    print()

    misses = [f"{line.row}: {line.what} at {line.point} predicted {line.value:.4g} {line.unit}, "
              f"limit {line.limit:.4g} {line.unit}" for line in lines if not line.met]
    for line in lines:
        found = measured_line(line, measured)
        if found is not None and not (found <= line.limit if line.upper else found >= line.limit):
            misses.append(f"{line.row}: {line.what} at {line.point} measured {found:.4g} "
                          f"{line.unit}, limit {line.limit:.4g} {line.unit}")
    misses += [f"prediction outside tolerance: {row.prediction.name} at {row.prediction.point} "
               f"predicted {row.predicted:.4g}, measured {row.measured:.4g} {row.prediction.unit}"
               for row in outside]
    noise = relations.sampled_noise(values["cs"], evaluation.loops[ota_model.TYPICAL.label].gbw_hz,
                                    values["fc"])

    sized = switch_budget.size(values, plan, switch_plan, allotted, rows, table, evaluation,
                               ota_netlist=draft, kit_cache=args.cache, work=work,
                               command=command_text)
    misses += sized.misses

    report = {
        "generator": f"gonlay {__version__}, {command_text}",
        "kit": {"table": table.meta["key"], "ngspice": table.meta["ngspice"],
                "a_vt_mv_um": mismatch},
        "inputs": values,
        "relations": {"alpha": goal.alpha, "c_in_f": c_in, "a0_static_db": goal.a0_static_db,
                      "a0_gain_error_db": goal.a0_gain_error_db, "gbw_min_hz": goal.gbw_min_hz,
                      "delta_max_v": budget.DELTA_MAX_V,
                      "sampled_noise_v2": noise, "sampled_noise_uv_rms": math.sqrt(noise) * 1e6},
        "budget": [{"row": line.row, "figure": line.what, "point": line.point,
                    "predicted": float(line.value), "limit": float(line.limit),
                    "unit": line.unit, "bound": "max" if line.upper else "min",
                    "margin": float(line.margin), "met": bool(line.met),
                    "measured": measured_line(line, measured)} for line in lines],
        "predictions": [{"name": row.prediction.name, "point": row.prediction.point,
                         "unit": row.prediction.unit, "predicted": float(row.predicted),
                         "tolerance": float(row.tolerance), "measured": float(row.measured),
                         "inside": bool(row.inside)} for row in compared],
        "offset_share_mv": {"pair": evaluation.offset.pair_mv, "fold": evaluation.offset.fold_mv,
                            "load": evaluation.offset.load_mv},
        "delta_ota_share_v": max(abs(value) for (name, _), value in measured.items()
                                 if name == "systematic_offset_mv") * 1e-3 * values["cs"] / values["ci"],
        "currents_a": {"ibias": plan.ibias, "unit": plan.unit_current,
                       "pair_side": plan.pair_current, "branch": plan.branch_current,
                       "fold": plan.fold_units * plan.unit_current, "supply": plan.supply_current},
        "devices": {**devices(evaluation.ota), "switches": sized.devices},
        "cascode_gates_v": cascode_gates(evaluation),
        "switches": sized.report,
        "delta": sized.delta,
        "misses": misses,
    }
    for cell, path in sized.netlists.items():
        _write(Path(args.json).parent / f"{cell}.spice", path.read_text())
    _write(args.json, json.dumps(report, indent=1) + "\n")
    _write(args.netlist, draft.read_text())

    if misses:
        print("predicted misses and predictions outside their tolerance:")
        for miss in misses:
            print(f"  {miss}")
    else:
        print("every budget line is met and every prediction lies inside its tolerance")
    cells = ", ".join(str(Path(args.json).parent / f"{cell}.spice") for cell in sized.netlists)
    print(f"wrote {args.netlist}, {args.json} and {cells}")
