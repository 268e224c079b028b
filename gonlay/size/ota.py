# ----------------------------------------------------------------------------
# ota.py  folded-cascode OTA sized by gm/Id
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from ..errors import GonlayError
from ..kit import PCELL_FINGER_UM
from ..roles import ROLES, centroid_order

# ----------------------------------------------------------------------------
# roles and their units
# ----------------------------------------------------------------------------
SIZED = ("pair", "bias", "bias_cascode", "fold", "fold_cascode", "load", "load_cascode")
SEARCHED = ("fold", "fold_cascode", "load", "load_cascode")

# Vds and Vsb at which gm/Id sets each width (tt, 27 C)
NOMINAL_BIAS = {
    "pair":         (0.45, 0.30),
    "bias":         (0.30, 0.00),
    "bias_cascode": (0.30, 0.25),
    "fold":         (0.17, 0.00),
    "fold_cascode": (0.30, 0.17),
    "load":         (0.25, 0.00),
    "load_cascode": (0.30, 0.25),
}

# fingers of one unit, as its leaf cell draws it
FINGERS = {
    "pair":         2,        # two fingers around the unit's drain
    "bias":         1,
    "bias_cascode": 1,
    "fold":         1,
    "fold_cascode": 1,
    "load":         1,
    "load_cascode": 1,
    "generator":    1,
}

PAIR_UNITS      = 2       # per side, in ABBA order
WEAKEST         = 0.98    # share of the table's peak gm/Id that a width is taken at, at most
GRID_UM         = 0.01
VDS_FLOOR       = 0.01    # lowest Vds of the table
VSB_CEILING     = 0.30    # highest Vsb of the table


@dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float
    shift: float = 0.0

    @property
    def label(self):
        text = f"{self.process} {self.temp}C {self.vdd:g}V"
        if self.shift:
            text += f" vout{self.shift:+g}"
        return text

    def shifted(self, shift):
        return replace(self, shift=shift)


# corners of the specification, each at -40, 27 and 85 C
LOCKED = tuple(Point(process, temp, vdd) for process, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32))
               for temp in (-40, 27, 85))
TYPICAL = Point("tt", 27, 1.2)
HARDEST = (Point("ss", -40, 1.08), Point("ff", 85, 1.32), Point("ff", 85, 1.08))
COMPARED = (TYPICAL, *HARDEST)
MIRROR_POINTS = tuple(point for point in LOCKED if point.process == "tt")
GAIN_POINT = Point("ff", 85, 1.08)


# ----------------------------------------------------------------------------
# designer's plan
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Plan:
    vcm: float
    ibias: float
    swing: float
    current_margin: float
    units: tuple
    gm_id: tuple
    lengths: tuple
    fold_vsd: float
    generator_length: float
    fixed: tuple

    def unit(self, name):
        return dict(self.units)[name]

    @property
    def unit_current(self):
        return self.ibias / self.unit("reference")

    @property
    def pair_current(self):
        return self.unit("tail") * self.unit_current / 2

    @property
    def branch_current(self):
        return self.unit("branch") * self.unit_current

    @property
    def fold_units(self):
        return self.unit("tail") // 2 + self.unit("branch")

    @property
    def supply_current(self):
        """Every branch from vdd at exact mirror ratios, ibias included."""
        return self.unit_current * (self.unit("reference") + 2 * self.fold_units
                                    + self.unit("pmos_reference") + self.unit("generator"))

    def fixed_size(self, role):
        return dict(dict(self.fixed).get(role, ()))


def _number(data, key, where, low=None, high=None):
    if not isinstance(data, dict) or key not in data:
        raise GonlayError(f"{where} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GonlayError(f"{where}.{key} = {value!r} is not a number")
    if low is not None and value <= low or high is not None and value >= high:
        raise GonlayError(f"{where}.{key} = {value!r} lies outside ({low:g}, {high:g})"
                          if high is not None else f"{where}.{key} = {value!r} must exceed {low:g}")
    return value


def _whole(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GonlayError(f"{where}.{key} = {value!r} must be a whole number of at least 1")
    return value


def plan(design, source="design"):
    """The OTA section of a design file, checked."""
    ota = design.get("ota")
    if not isinstance(ota, dict):
        raise GonlayError(f"{source} has no ota section")
    where = f"{source} ota"
    vcm = _number(design, "vcm_v", source, low=0)

    units = {key: _whole(ota.get("units"), key, f"{where}.units")
             for key in ("reference", "tail", "branch", "pmos_reference", "generator")}
    if units["tail"] % 2:
        raise GonlayError(f"{where}.units.tail = {units['tail']} must be even, half for each side")
    if (units["tail"] // 2 + units["branch"]) % 2:
        raise GonlayError(f"{where}.units give {units['tail'] // 2 + units['branch']} units per "
                          "folding source, and two odd sources can't share a centroid")
    odd = [key for key in ("reference", "tail", "pmos_reference", "generator") if units[key] % 2]
    if len(odd) > 1:
        raise GonlayError(f"{where}.units {', '.join(odd)} are odd, and the bias mirror can't "
                          "centre more than one odd device")

    gm_id = {role: _number(ota.get("gm_id"), role, f"{where}.gm_id", low=1, high=40)
             for role in SIZED}
    lengths = {}
    for role in SIZED:
        choices = (ota.get("lengths_um") or {}).get(role)
        if not isinstance(choices, list) or not choices:
            raise GonlayError(f"{where}.lengths_um.{role} must be a list of lengths")
        for value in choices:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise GonlayError(f"{where}.lengths_um.{role} holds {value!r}, not a length")
        lengths[role] = tuple(float(value) for value in choices)

    fixed = ota.get("fixed") or {}
    if not isinstance(fixed, dict):
        raise GonlayError(f"{where}.fixed must map roles to w_um and l_um")
    for role, size in fixed.items():
        if role not in ROLES:
            raise GonlayError(f"{where}.fixed names an unknown role {role!r}; "
                              f"the roles are {', '.join(ROLES)}")
        if not isinstance(size, dict) or not size or set(size) - {"w_um", "l_um"}:
            raise GonlayError(f"{where}.fixed.{role} must give w_um, l_um or both")
        for key, value in size.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise GonlayError(f"{where}.fixed.{role}.{key} = {value!r} is not a length")
        fingers = FINGERS[role]
        if "w_um" in size and size["w_um"] / fingers < PCELL_FINGER_UM - 1e-9:
            raise GonlayError(f"{where}.fixed.{role}.w_um = {size['w_um']!r} is drawn as fingers of "
                              f"{size['w_um'] / fingers:g} um, narrower than the PCell's "
                              f"{PCELL_FINGER_UM:g} um")

    return Plan(vcm=vcm,
                ibias=_number(ota, "ibias_a", where, low=0),
                swing=_number(ota, "swing_v", where, low=0, high=vcm),
                current_margin=_number(ota, "current_margin", where, low=-1e-12, high=1),
                units=tuple(units.items()),
                gm_id=tuple(gm_id.items()),
                lengths=tuple(lengths.items()),
                fold_vsd=_number(ota, "fold_vsd_v", where, low=0.05, high=0.5),
                generator_length=_number(ota, "generator_length_um", where, low=0),
                fixed=tuple((role, tuple(size.items())) for role, size in fixed.items()))


# ----------------------------------------------------------------------------
# sized devices
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Role:
    name: str
    kind: str
    w_um: float
    l_um: float
    units: tuple          # (device, unit count) pairs
    fixed: bool = False

    @property
    def total_units(self):
        return sum(count for _, count in self.units)

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.total_units

    @property
    def fingers(self):
        return FINGERS[self.name]

    @property
    def order(self):
        letters = ROLES[self.name][1]
        return centroid_order({letters[device]: count for device, count in self.units})


def _units(plan, role):
    if role == "pair":
        return (("a", PAIR_UNITS), ("b", PAIR_UNITS))
    if role in ("bias", "bias_cascode"):
        return tuple((name, plan.unit(name))
                     for name in ("reference", "tail", "pmos_reference", "generator"))
    if role == "fold":
        return (("reference", plan.unit("pmos_reference")), ("a", plan.fold_units),
                ("b", plan.fold_units))
    if role == "fold_cascode":
        return (("reference", plan.unit("pmos_reference")), ("a", plan.unit("branch")),
                ("b", plan.unit("branch")), ("replica", plan.unit("generator")))
    if role in ("load", "load_cascode"):
        return (("a", plan.unit("branch")), ("b", plan.unit("branch")))
    return (("triode", 1),)


def unit_current(plan, role):
    """Drain current of one unit of a role."""
    return plan.pair_current / PAIR_UNITS if role == "pair" else plan.unit_current


def snap(width_um, fingers=1):
    """Width rounded up to the grid, and to the PCell's narrowest finger."""
    floor = round(fingers * PCELL_FINGER_UM, 2)
    return max(floor, round(math.ceil(round(width_um / GRID_UM, 6)) * GRID_UM, 2))


def size_role(plan, table, role, length):
    """A role of the given length, its width set by gm/Id at tt and 27 C."""
    kind = ROLES[role][0]
    fixed = plan.fixed_size(role)
    length = float(fixed.get("l_um", length))
    if "w_um" in fixed:
        width = float(fixed["w_um"])
    else:
        # A short device may not reach the plan's gm/Id at all, which then asks
        # for as weak an inversion as the table holds.
        vds, vsb = NOMINAL_BIAS[role]
        _, peak = table.gm_id_range(kind, "tt", 27, length, vds, vsb)
        target = min(dict(plan.gm_id)[role], WEAKEST * peak)
        found = table.by_gm_id(kind, "tt", 27, length, vds, vsb, target)
        width = snap(unit_current(plan, role) / found.id_per_um, FINGERS[role])
    return Role(role, kind, width, length, _units(plan, role), fixed=bool(fixed))


@dataclass(frozen=True)
class Ota:
    plan: Plan
    roles: tuple          # (name, Role) pairs

    def __getitem__(self, name):
        return dict(self.roles)[name]

    @property
    def area_um2(self):
        return sum(role.area_um2 for _, role in self.roles)


# ----------------------------------------------------------------------------
# operating point
# ----------------------------------------------------------------------------
def _vds(value):
    return min(max(value, VDS_FLOOR), 1.0)


def _vsb(value):
    return min(max(value, 0.0), VSB_CEILING)


def _bisect(low, high, rises, steps):
    """The interval, halved steps times, in which rises(x) turns from False to True."""
    for _ in range(steps):
        middle = (low + high) / 2
        if rises(middle):
            high = middle
        else:
            low = middle
    return low, high


@lru_cache(maxsize=None)
def _diode(table, role, process, temp, current, vsb=0.0):
    """Vgs of a diode-connected unit, where Vds equals Vgs."""
    vgs = 0.3
    for _ in range(40):
        new = table.at(role.kind, process, temp, role.l_um, _vds(vgs), _vsb(vsb), current / role.w_um).vgs
        if abs(new - vgs) < 2e-5:
            return new
        vgs = 0.5 * (vgs + new)
    raise GonlayError(f"diode of {role.name} at {process}, {temp} C did not settle")


@lru_cache(maxsize=None)
def _density(table, role, process, temp, vgs, vds, vsb):
    """Current density of a unit at the given Vgs, zero below the table's sweep and
    infinity above it, so a search over bias can step back inside."""
    return table.density_at(role.kind, process, temp, role.l_um, _vds(vds), _vsb(vsb), vgs)


@lru_cache(maxsize=None)
def generator(table, replica, triode, current, process, temp):
    """Vsd of the triode device and Vsg of its cascode replica, which set the folding sources."""
    def replica_vsg(vsd):
        return _diode(table, replica, process, temp, current, vsb=vsd)

    def triode_current(vsd):
        vsg = round(vsd + replica_vsg(vsd), 9)
        return _density(table, triode, process, temp, vsg, round(vsd, 9), 0.0) * triode.w_um

    low, high = VDS_FLOOR, 0.5
    if triode_current(low) >= current:
        return low, replica_vsg(low)
    if triode_current(high) <= current:
        raise GonlayError(f"the cascode gate generator can't carry {current * 1e9:.1f} nA "
                          f"at {process}, {temp} C")
    low, high = _bisect(low, high, lambda vsd: triode_current(vsd) > current, 24)
    vsd = (low + high) / 2
    return vsd, replica_vsg(vsd)


def generator_width(plan, table, replica, length):
    """Triode width that holds the folding sources at the plan's Vsd at tt and 27 C."""
    current = plan.unit_current
    vsg = _diode(table, replica, "tt", 27, current, vsb=plan.fold_vsd) + plan.fold_vsd
    triode = Role("generator", "pmos", 1.0, length, _units(plan, "generator"))
    return snap(current / _density(table, triode, "tt", 27, round(vsg, 9), plan.fold_vsd, 0.0),
                FINGERS["generator"])


@dataclass(frozen=True)
class Bias:
    """Node voltages at one point with vout at vcm + shift."""
    vout: float
    tail: float
    fold: float                # both folding nodes
    fold_vsd: float
    pmos_gate: float
    pmos_cascode_gate: float
    mirror_in: float           # load cascode gates
    load: float                # load mirror drains
    bias_gate: float
    bias_cascode_gate: float   # the ibias pin
    pair_unit: float           # drain current of one pair unit
    branch_unit: float         # drain current of one unit of the output branches


def _tail_unit(table, ota, point, bias_gate, cascode_gate, tail):
    """Current of one tail unit, whose cascode runs out of Vds when the tail node is low."""
    bottom, cascode = ota["bias"], ota["bias_cascode"]
    process, temp = point.process, point.temp

    def through_bottom(mid):
        return _density(table, bottom, process, temp, round(bias_gate, 5), round(mid, 5),
                        0.0) * bottom.w_um

    def through_cascode(mid):
        return _density(table, cascode, process, temp, round(cascode_gate - mid, 5),
                        round(tail - mid, 5), round(mid, 5)) * cascode.w_um

    low, high = _bisect(0.01, min(tail, cascode_gate),
                        lambda mid: through_bottom(mid) >= through_cascode(mid), 20)
    return through_bottom((low + high) / 2)


def operating_point(table, ota, point):
    plan = ota.plan
    u = plan.unit_current
    process, temp = point.process, point.temp

    bias_gate = _diode(table, ota["bias"], process, temp, u)
    bias_cascode_gate = bias_gate + _diode(table, ota["bias_cascode"], process, temp, u,
                                           vsb=round(bias_gate, 4))

    vsd, replica_vsg = generator(table, ota["fold_cascode"], ota["generator"], u, process, temp)
    fold = point.vdd - vsd
    pmos_gate = point.vdd - _diode(table, ota["fold"], process, temp, u)

    # The tail node sits a pair Vgs below vcm. Where that leaves the tail
    # cascode too little Vds, the tail current falls and the output branches,
    # which carry what the folding sources give beyond it, gain it.
    pair = ota["pair"]
    tail = plan.vcm - 0.3
    tail_units = plan.unit("tail")
    pair_unit = unit_current(plan, "pair")
    for _ in range(40):
        vgs = table.at("nmos", process, temp, pair.l_um, _vds(fold - tail), _vsb(tail),
                       pair_unit / pair.w_um).vgs
        new = plan.vcm - vgs
        found = _tail_unit(table, ota, point, bias_gate, bias_cascode_gate, round(new, 4))
        found = min(found, u) * tail_units / 2 / PAIR_UNITS
        if abs(new - tail) < 2e-5 and abs(found - pair_unit) < 1e-3 * pair_unit:
            break
        tail = 0.5 * (tail + new)
        pair_unit = 0.5 * (pair_unit + found)
    branch_unit = (plan.fold_units * u - PAIR_UNITS * pair_unit) / plan.unit("branch")

    load = _diode(table, ota["load"], process, temp, branch_unit)
    mirror_in = load + _diode(table, ota["load_cascode"], process, temp, branch_unit,
                              vsb=round(load, 4))
    return Bias(vout=plan.vcm + point.shift, tail=new, fold=fold, fold_vsd=vsd,
                pmos_gate=pmos_gate, pmos_cascode_gate=fold - replica_vsg, mirror_in=mirror_in,
                load=load, bias_gate=bias_gate, bias_cascode_gate=bias_cascode_gate,
                pair_unit=pair_unit, branch_unit=branch_unit)


# ----------------------------------------------------------------------------
# small signal
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Small:
    """One side of a role: conductances and capacitances of all its units."""
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cdd: float


def small(table, role, point, current, units, vds, vsb):
    op = table.at(role.kind, point.process, point.temp, role.l_um, _vds(vds), _vsb(vsb),
                  current / role.w_um)
    gm = op.gm_id * current * units
    width = role.w_um * units
    return Small(gm=gm, gds=gm / op.gm_gds, gmb=gm * op.gmb_gm, cgg=op.cgg * width,
                 cgs=op.cgs * width, cdd=op.cdd * width)


@dataclass(frozen=True)
class Network:
    """Small-signal picture of the OTA at one point."""
    point: Point
    bias: Bias
    gm1: float
    r_up: float
    r_down: float
    c_fold: float
    g_fold: float
    c_mirror_in: float
    g_mirror_in: float
    c_load: float
    g_load: float
    c_out: float
    c_in: float

    @property
    def r_out(self):
        return 1 / (1 / self.r_up + 1 / self.r_down)

    @property
    def a0(self):
        return self.gm1 * self.r_out

    @property
    def a0_db(self):
        return 20 * math.log10(self.a0)


def squeezed_source(table, role, point, current, gate, drain, source, body):
    """Source of an output cascode pushed towards its drain out of saturation.

    With too little Vds for its current the cascode takes more Vgs, so its
    source moves away from the drain and robs the device below of its Vds. The
    voltages are those of an NMOS, mirrored for a PMOS by the caller.
    """
    def passes(at):
        return _density(table, role, point.process, point.temp, round(gate - at, 5),
                        round(drain - at, 5), round(body(at), 5)) * role.w_um

    if passes(source) >= current:
        return source
    if passes(VDS_FLOOR) < current:
        return VDS_FLOOR
    low, _ = _bisect(VDS_FLOOR, source, lambda at: passes(at) < current, 16)
    return low


def network(table, ota, point, bias=None):
    plan = ota.plan
    if bias is None:
        bias = operating_point(table, ota, point)
    bias = replace(bias, vout=plan.vcm + point.shift)
    u = plan.unit_current
    branch, unit = plan.unit("branch"), bias.branch_unit
    vout = bias.vout

    # output side: NMOS in its own voltages, PMOS mirrored against vdd
    load_b = squeezed_source(table, ota["load_cascode"], point, unit, bias.mirror_in, vout,
                             bias.load, lambda at: at)
    fold_b = point.vdd - squeezed_source(table, ota["fold_cascode"], point, unit,
                                         point.vdd - bias.pmos_cascode_gate, point.vdd - vout,
                                         bias.fold_vsd, lambda at: at)

    load_cascode = small(table, ota["load_cascode"], point, unit, branch, vout - load_b, load_b)
    load_cascode_in = small(table, ota["load_cascode"], point, unit, branch,
                            bias.mirror_in - bias.load, bias.load)
    load = small(table, ota["load"], point, unit, branch, load_b, 0.0)
    fold_cascode = small(table, ota["fold_cascode"], point, unit, branch, fold_b - vout,
                         point.vdd - fold_b)
    fold_cascode_in = small(table, ota["fold_cascode"], point, unit, branch,
                            bias.fold - bias.mirror_in, bias.fold_vsd)
    fold = small(table, ota["fold"], point, u, plan.fold_units, point.vdd - fold_b, 0.0)
    pair = small(table, ota["pair"], point, bias.pair_unit, PAIR_UNITS, fold_b - bias.tail,
                 bias.tail)

    r_down = (1 / load_cascode.gds + 1 / load.gds
              + (load_cascode.gm + load_cascode.gmb) / (load_cascode.gds * load.gds))
    r_low = 1 / (fold.gds + pair.gds)
    r_up = (1 / fold_cascode.gds + r_low
            + (fold_cascode.gm + fold_cascode.gmb) * r_low / fold_cascode.gds)

    # node capacitances of the signal path, gates and drains from the table
    c_fold = fold.cdd + pair.cdd + fold_cascode.cgs
    c_mirror_in = 2 * load_cascode.cgg + fold_cascode_in.cdd + load_cascode_in.cdd
    c_load = 2 * load.cgg + load.cdd + load_cascode_in.cgs
    return Network(point=point, bias=bias, gm1=pair.gm, r_up=r_up, r_down=r_down,
                   c_fold=c_fold, g_fold=fold_cascode.gm + fold_cascode.gmb,
                   c_mirror_in=c_mirror_in, g_mirror_in=load_cascode_in.gm + load_cascode_in.gmb,
                   c_load=c_load, g_load=load.gm,
                   c_out=load_cascode.cdd + fold_cascode.cdd,
                   c_in=pair.cgg - 0.5 * pair.cgs)


# ----------------------------------------------------------------------------
# phase-2 loop
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    beta: float
    c_total: float
    gbw_hz: float
    crossover_hz: float
    phase_margin_deg: float


def loop(net, c1, c2, cload):
    """Loop gain of the integrator in phase 2: C1 from vg to vcm, C2 from vg to out."""
    c_in = net.c_in
    beta = c2 / (c1 + c2 + c_in)
    c_total = cload + net.c_out + c2 * (c1 + c_in) / (c1 + c2 + c_in)

    frequency = np.logspace(0, 9, 2701)
    s = 2j * np.pi * frequency
    fold = 1 / (1 + s * net.c_fold / net.g_fold)
    mirror = 1 / ((1 + s * net.c_mirror_in / net.g_mirror_in) * (1 + s * net.c_load / net.g_load))
    impedance = 1 / (1 / net.r_out + s * c_total)
    loop_gain = beta * net.gm1 * impedance * fold * (1 + mirror) / 2

    magnitude = np.abs(loop_gain)
    above = np.flatnonzero(magnitude >= 1)
    if not above.size or above[-1] == len(frequency) - 1:
        raise GonlayError(f"the phase-2 loop gain does not cross 1 at {net.point.label}")
    index = above[-1]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return Loop(beta=beta, c_total=c_total, gbw_hz=net.gm1 / (2 * math.pi * c_total),
                crossover_hz=float(crossover), phase_margin_deg=180 + math.degrees(float(phase_at)))


# ----------------------------------------------------------------------------
# offset
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Offset:
    pair_mv: float
    fold_mv: float
    load_mv: float

    @property
    def total_mv(self):
        return math.sqrt(self.pair_mv ** 2 + self.fold_mv ** 2 + self.load_mv ** 2)


def offset_sigma(table, ota, mismatch, point=TYPICAL):
    """Input-referred offset sigma from the Pelgrom constants, pair and loads."""
    plan = ota.plan
    net = network(table, ota, point)

    def pair_sigma(role, a_vt):
        side = ota[role]
        count = dict(side.units)["a"]
        return a_vt * math.sqrt(2) / math.sqrt(side.w_um * count * side.l_um)

    pair = pair_sigma("pair", mismatch["nmos"])
    u = plan.unit_current
    fold_side = small(table, ota["fold"], point, u, plan.fold_units, net.bias.fold_vsd, 0.0)
    load_side = small(table, ota["load"], point, u, plan.unit("branch"), net.bias.load, 0.0)
    return Offset(pair_mv=pair,
                  fold_mv=pair_sigma("fold", mismatch["pmos"]) * fold_side.gm / net.gm1,
                  load_mv=pair_sigma("load", mismatch["nmos"]) * load_side.gm / net.gm1)


def mirror_sigma_pct(table, role, output, a_vt_mv_um, current, point):
    """Sigma of one output's current over its reference's, from the Pelgrom constant, in %."""
    units = dict(role.units)
    op = table.at(role.kind, point.process, point.temp, role.l_um, NOMINAL_BIAS[role.name][0], 0.0,
                  current / role.w_um)
    area = role.w_um * role.l_um
    sigma_vt = a_vt_mv_um * 1e-3 * math.sqrt(1 / (units["reference"] * area) + 1 / (units[output] * area))
    return 100 * op.gm_id * sigma_vt


def systematic_offset_mv(net):
    """Follower offset at vout = vcm: the output balances where it equals the mirror input."""
    return (net.bias.mirror_in - net.bias.vout) / (1 + net.a0) * 1e3
