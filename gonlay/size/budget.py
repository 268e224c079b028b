# ----------------------------------------------------------------------------
# budget.py  rows of the specification held against the sized OTA
# ----------------------------------------------------------------------------
import itertools
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import GonlayError
from . import ota as ota_model
from . import relations

LIMITS = {"integrator": "signoff/integrator.limits.toml", "prims": "signoff/prims.limits.toml"}

# The plan's share of the gain error row for the per-cycle change at zero
# input, which sets the OTA's gain target. The switches are then held at each
# condition to what the sized OTA's own gain there leaves of the row.
DELTA_MAX_V = 0.4e-3

# The pair takes this share of its own sigma row, leaving room for the loads
# in the OTA's row and for the tolerance of the prediction.
PAIR_SIGMA_SHARE = 0.8

# The bias mirror takes this share of the mirror's sigma row. Pelgrom's VT term
# alone read 16 % under the simulated ratio sigma, because it leaves out the
# current factor's own mismatch.
MIRROR_SIGMA_SHARE = 0.8


# ----------------------------------------------------------------------------
# limits of the specification
# ----------------------------------------------------------------------------
def limits(root="."):
    """Bounds of the locked rows, by row name."""
    rows = {}
    for name, relative in LIMITS.items():
        path = Path(root) / relative
        if not path.is_file():
            raise GonlayError(f"the locked limits {path} are missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise GonlayError(f"{path} does not parse: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = {key: spec[key] for key in ("min", "max") if key in spec}
    needed = ("ota_dc_gain", "phase_margin", "gain_error", "ota_offset_sigma", "supply_current",
              "pair_offset_sigma", "mirror_ratio_sigma")
    missing = [row for row in needed if row not in rows]
    if missing:
        raise GonlayError(f"the locked limits have no row {missing[0]}")
    return rows


# ----------------------------------------------------------------------------
# budget lines
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Line:
    row: str              # the specification row, or the relation it serves
    what: str
    point: str
    value: float
    limit: float
    unit: str
    upper: bool           # the limit is a maximum

    @property
    def margin(self):
        return self.limit - self.value if self.upper else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0


@dataclass(frozen=True)
class Targets:
    alpha: float
    a0_static_db: float       # 1 / (alpha eps)
    a0_gain_error_db: float   # what the gain error row leaves after delta
    gbw_min_hz: float
    c1: float
    c2: float
    cload: float
    rows: dict
    itot: float


def targets(cs, ci, fc, eps, itot, rows, c_in=0.0, cload=1e-12):
    alpha = relations.feedback_factor(cs, ci, c_in)
    gain_error = rows["gain_error"]["max"] / 100
    left = gain_error - DELTA_MAX_V / 0.2
    if left <= 0:
        raise GonlayError("gain_error: the per-cycle offset alone uses the whole row")
    return Targets(alpha=alpha,
                   a0_static_db=20 * math.log10(relations.static_gain_min(alpha, eps)),
                   a0_gain_error_db=20 * math.log10(1 / (alpha * left)),
                   gbw_min_hz=relations.gbw_min(fc, alpha, eps),
                   c1=cs, c2=ci, cload=cload, rows=rows, itot=itot)


@dataclass
class Evaluation:
    ota: object
    networks: dict          # point label -> Network
    loops: dict             # point label (at vcm) -> Loop
    offset: object
    lines: list

    @property
    def worst(self):
        """The line furthest short of its limit, or nearest to it."""
        return min(self.lines, key=lambda line: line.margin / max(abs(line.limit), 1e-30))

    @property
    def met(self):
        return all(line.met for line in self.lines)


@lru_cache(maxsize=None)
def _analyse(table, ota, mismatch, c1, c2, cload):
    """Networks at every budget point, the phase-2 loops and the offset of one set of sizes."""
    swing = ota.plan.swing
    networks, loops = {}, {}
    for point in (*ota_model.LOCKED, ota_model.GAIN_POINT):
        if point.label in loops:
            continue
        bias = ota_model.operating_point(table, ota, point)
        for shift in (-swing, 0.0, swing):
            shifted = point.shifted(shift)
            networks[shifted.label] = ota_model.network(table, ota, shifted, bias)
        loops[point.label] = ota_model.loop(networks[point.label], c1, c2, cload)
    return networks, loops, ota_model.offset_sigma(table, ota, dict(mismatch))


def evaluate(table, ota, mismatch, goal):
    """Every line of the budget that the sizes decide, at its hardest point."""
    swing = ota.plan.swing
    networks, loops, offset = _analyse(table, ota, tuple(sorted(mismatch.items())), goal.c1,
                                       goal.c2, goal.cload)

    def worst(labels, key):
        label = min(labels, key=key)
        return label, key(label)

    rows = goal.rows
    lines = []
    label, value = worst([p.label for p in ota_model.LOCKED], lambda l: networks[l].a0_db)
    lines.append(Line("ota_dc_gain", "A0 at vcm", label, value,
                      rows["ota_dc_gain"]["min"], "dB", False))
    label, value = worst([ota_model.GAIN_POINT.shifted(s).label for s in (-swing, 0.0, swing)],
                         lambda l: networks[l].a0_db)
    lines.append(Line("static error", f"A0 at vcm and vcm +-{swing:g} V", label, value,
                      goal.a0_static_db, "dB", False))
    label, value = worst([p.shifted(s).label for p in ota_model.LOCKED for s in (-swing, swing)],
                         lambda l: networks[l].a0_db)
    lines.append(Line("gain_error", f"A0 at vcm +-{swing:g} V", label, value,
                      goal.a0_gain_error_db, "dB", False))
    label, value = worst(list(loops), lambda l: loops[l].phase_margin_deg)
    lines.append(Line("phase_margin", "phase-2 loop", label, value,
                      rows["phase_margin"]["min"], "deg", False))
    label, value = worst(list(loops), lambda l: loops[l].gbw_hz)
    lines.append(Line("dynamic error", "GBW with the phase-2 load", label, value / 1e3,
                      goal.gbw_min_hz / 1e3, "kHz", False))
    lines.append(Line("ota_offset_sigma", "pair and loads", ota_model.TYPICAL.label,
                      offset.total_mv, rows["ota_offset_sigma"]["max"], "mV", True))
    lines.append(Line("pair_offset_sigma", f"pair, {PAIR_SIGMA_SHARE:g} of the row",
                      ota_model.TYPICAL.label, offset.pair_mv,
                      PAIR_SIGMA_SHARE * rows["pair_offset_sigma"]["max"], "mV", True))
    limit = MIRROR_SIGMA_SHARE * rows["mirror_ratio_sigma"]["max"]
    label, value = mirror_sigma(table, ota["bias"], "tail", ota.plan, mismatch)
    lines.append(Line("mirror_ratio_sigma", f"bias mirror, reference to tail, {MIRROR_SIGMA_SHARE:g} of the row",
                      label, value, limit, "%", True))
    label, value = mirror_sigma(table, ota["fold"], "a", ota.plan, mismatch)
    lines.append(Line("mirror_p_ratio_sigma", f"folding sources, reference to side a, {MIRROR_SIGMA_SHARE:g} "
                      f"of the stretch row", label, value, limit, "%", True))
    return Evaluation(ota=ota, networks=networks, loops=loops, offset=offset, lines=lines)


def mirror_sigma(table, role, output, plan, mismatch):
    """A mirror's output-to-reference sigma at its worst temperature."""
    found = {point.label: ota_model.mirror_sigma_pct(table, role, output, mismatch[role.kind], plan.unit_current,
                                                     point)
             for point in ota_model.MIRROR_POINTS}
    label = max(found, key=found.get)
    return label, found[label]


def current_line(plan, goal):
    return Line("supply_current", f"OTA with ibias, {plan.current_margin:g} of --itot held back",
                "every corner", plan.supply_current * 1e6,
                goal.itot * (1 - plan.current_margin) * 1e6, "uA", True)


# ----------------------------------------------------------------------------
# length search
# ----------------------------------------------------------------------------
@dataclass
class Choice:
    evaluation: Evaluation
    tried: int


def _sized(plan, table, lengths):
    roles = {role: ota_model.size_role(plan, table, role, lengths[role]) for role in ota_model.SIZED}
    fixed = plan.fixed_size("generator")
    length = float(fixed.get("l_um", plan.generator_length))
    width = float(fixed["w_um"]) if "w_um" in fixed else \
        ota_model.generator_width(plan, table, roles["fold_cascode"], length)
    roles["generator"] = ota_model.Role("generator", "pmos", width, length,
                                        ota_model._units(plan, "generator"), fixed=bool(fixed))
    order = ("pair", "bias", "bias_cascode", "fold", "fold_cascode", "generator", "load",
             "load_cascode")
    return ota_model.Ota(plan, tuple((name, roles[name]) for name in order))


def choose(plan, table, mismatch, goal):
    """The smallest sizes that meet every line; the designer's fixed sizes stay as given."""
    lengths = dict(plan.lengths)

    # the pair's length follows from its share of the offset rows
    pair_lengths = lengths["pair"]
    limit = PAIR_SIGMA_SHARE * goal.rows["pair_offset_sigma"]["max"]
    for length in pair_lengths:
        role = ota_model.size_role(plan, table, "pair", length)
        count = dict(role.units)["a"]
        sigma = mismatch["nmos"] * math.sqrt(2) / math.sqrt(role.w_um * count * role.l_um)
        if sigma <= limit:
            break
    pair_length = length

    # and the bias mirror's length from its share of the mirror rows
    limit = MIRROR_SIGMA_SHARE * goal.rows["mirror_ratio_sigma"]["max"]
    for length in lengths["bias"]:
        role = ota_model.size_role(plan, table, "bias", length)
        if mirror_sigma(table, role, "tail", plan, mismatch)[1] <= limit:
            break
    bias_length = length

    searched = [lengths[role] for role in ota_model.SEARCHED]
    candidates = []
    for combination in itertools.product(*searched):
        chosen = {role: lengths[role][0] for role in ota_model.SIZED}
        chosen["pair"] = pair_length
        chosen["bias"] = bias_length
        chosen.update(zip(ota_model.SEARCHED, combination))
        ota = _sized(plan, table, chosen)
        try:
            evaluation = evaluate(table, ota, mismatch, goal)
        except GonlayError:
            continue
        candidates.append(evaluation)
    if not candidates:
        raise GonlayError("ota_dc_gain: no choice of lengths gives an OTA that the model can bias")

    met = [evaluation for evaluation in candidates if evaluation.met]
    if met:
        best = min(met, key=lambda evaluation: evaluation.ota.area_um2)
        return Choice(best, len(candidates))

    # nothing meets every line: keep the one that misses least
    best = max(candidates, key=lambda evaluation: evaluation.worst.margin
               / max(abs(evaluation.worst.limit), 1e-30))
    return Choice(best, len(candidates))
