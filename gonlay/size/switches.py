# ----------------------------------------------------------------------------
# switches.py  transmission gates of the integrator, sized per position
# ----------------------------------------------------------------------------
import itertools
import math
from dataclasses import dataclass

import numpy as np

from ..errors import GonlayError
from . import relations
from .delta import Point as DeltaPoint

KIT_MIN_WIDTH_UM = 0.15       # sg13_lv_nmos and sg13_lv_pmos, wmin of the kit's models
KIT_MIN_LENGTH_UM = 0.13
GRID_UM = 0.02          # so that every half-width dummy lies on the 10 nm grid


# ----------------------------------------------------------------------------
# positions
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Position:
    name: str
    between: str
    phase: str
    group: str            # input or vg
    a: str                # node on side a
    b: str                # node on side b, the capacitor or vg side


POSITIONS = (
    Position("s1",    "vin and C1 bottom", "p1",  "input", "vin", "c1_bottom"),
    Position("s2",    "C1 bottom and vcm", "p2",  "input", "vcm", "c1_bottom"),
    Position("s3",    "C1 top and vcm",    "p1",  "vg",    "vcm", "c1_top"),
    Position("s4",    "C1 top and vg",     "p2",  "vg",    "c1_top", "vg"),
    Position("reset", "vg and vo",         "rst", "vg",    "vo", "vg"),
)
CELLS = {"input": "tgate", "vg": "tgate_vg"}

# Clock of the integrator benches: a 20 us cycle of 9.5 us phases and 0.5 us gaps.
PHASE_S = 9.5e-6
GAP_S = 0.5e-6

# hold and wait of the tgate_leak bench
BENCH_HOLD_F = 1e-12
BENCH_WAIT_S = 10e-6


@dataclass(frozen=True)
class Switch:
    wn: float             # um, 0 for a PMOS-only gate
    wp: float             # um, 0 for an NMOS-only gate
    length: float         # um

    @property
    def devices(self):
        return tuple((kind, width) for kind, width in (("nmos", self.wn), ("pmos", self.wp))
                     if width > 0)

    @property
    def area_um2(self):
        # each device and its two half-width dummies
        return 2 * (self.wn + self.wp) * self.length

    def label(self):
        kinds = "/".join(f"{kind[0]} {width:g}" for kind, width in self.devices)
        return f"{kinds} um, L {self.length:g} um"


def check_switch(switch, where):
    for kind, width in (("Wn", switch.wn), ("Wp", switch.wp)):
        if not math.isfinite(width) or width < 0:
            raise GonlayError(f"{where}: {kind} {width!r} um is not a width")
        if 0 < width < KIT_MIN_WIDTH_UM:
            raise GonlayError(f"{where}: {kind} {width:g} um is under the kit's minimum width "
                              f"of {KIT_MIN_WIDTH_UM:g} um")
        if 0 < width < 2 * KIT_MIN_WIDTH_UM:
            raise GonlayError(f"{where}: {kind} {width:g} um leaves its half-width dummies "
                              f"under the kit's minimum width of {KIT_MIN_WIDTH_UM:g} um")
        if abs(width / GRID_UM - round(width / GRID_UM)) > 1e-6:
            raise GonlayError(f"{where}: {kind} {width:g} um is no multiple of {GRID_UM:g} um, "
                              f"so its half-width dummies leave the 10 nm grid")
    if switch.wn == 0 and switch.wp == 0:
        raise GonlayError(f"{where}: a switch needs an NMOS or a PMOS device")
    if not math.isfinite(switch.length) or switch.length <= 0:
        raise GonlayError(f"{where}: the length {switch.length!r} um must be positive")
    if switch.length < KIT_MIN_LENGTH_UM:
        raise GonlayError(f"{where}: the length {switch.length:g} um is under the kit's "
                          f"minimum of {KIT_MIN_LENGTH_UM:g} um")
    return switch


# ----------------------------------------------------------------------------
# designer's plan
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Plan:
    settle_share: float       # of a phase, for the input switches
    settle_error: float
    input_ratio: float
    input_length: float
    input_ron_share: float
    vg_ron_max: float         # ohm at vcm, the project's own row
    vg_ron_share: float
    vg_ratios: tuple
    vg_widths: tuple
    vg_lengths: tuple
    simulated: int
    step_widths: tuple        # um, tried for the vg-side gates and for s4 alone on the step bench
    step_error_max: float     # %, the worst step error allowed there
    split_error: float
    fixed: tuple              # (position, Switch)

    def fixed_switch(self, position):
        return dict(self.fixed).get(position)


def _number(data, key, where, low=None, high=None, open_low=True):
    if not isinstance(data, dict) or key not in data:
        raise GonlayError(f"{where} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GonlayError(f"{where}.{key} = {value!r} is not a number")
    if low is not None and (value <= low if open_low else value < low):
        raise GonlayError(f"{where}.{key} = {value!r} must be {'above' if open_low else 'at least'} {low:g}")
    if high is not None and value > high:
        raise GonlayError(f"{where}.{key} = {value!r} must be at most {high:g}")
    return float(value)


def _list(data, key, where, low, open_low=True):
    values = data.get(key) if isinstance(data, dict) else None
    if not isinstance(values, list) or not values:
        raise GonlayError(f"{where}.{key} must be a list of numbers")
    return tuple(_number({key: value}, key, where, low=low, open_low=open_low)
                 for value in values)


def plan(design, source="design"):
    """The switches section of a design file, checked."""
    section = design.get("switches")
    where = f"{source} switches"
    if not isinstance(section, dict):
        raise GonlayError(f"{source} has no switches section")
    inputs = section.get("input")
    vg = section.get("vg")
    if not isinstance(inputs, dict) or not isinstance(vg, dict):
        raise GonlayError(f"{where} needs an input and a vg section")

    fixed = section.get("fixed") or {}
    if not isinstance(fixed, dict):
        raise GonlayError(f"{where}.fixed must map positions to wn_um, wp_um and l_um")
    names = [position.name for position in POSITIONS]
    pinned = []
    for name, size in fixed.items():
        if name not in names:
            raise GonlayError(f"{where}.fixed names a position {name!r} that the integrator "
                              f"does not have; its switches are {', '.join(names)}")
        if not isinstance(size, dict) or set(size) != {"wn_um", "wp_um", "l_um"}:
            raise GonlayError(f"{where}.fixed.{name} must give wn_um, wp_um and l_um")
        values = {key: _number(size, key, f"{where}.fixed.{name}") if key == "l_um"
                  else _number(size, key, f"{where}.fixed.{name}", low=0, open_low=False)
                  for key in size}
        pinned.append((name, check_switch(Switch(values["wn_um"], values["wp_um"], values["l_um"]),
                                          f"{where}.fixed.{name}")))

    found = Plan(
        settle_share=_number(section, "settle_share", where, low=0, high=1),
        settle_error=_number(section, "settle_error", where, low=0, high=0.1),
        input_ratio=_number(inputs, "w_ratio", f"{where}.input", low=0, open_low=False),
        input_length=_number(inputs, "length_um", f"{where}.input", low=0),
        input_ron_share=_number(inputs, "ron_share", f"{where}.input", low=0, high=1),
        vg_ron_max=_number(vg, "ron_vcm_max_kohm", f"{where}.vg", low=0) * 1e3,
        vg_ron_share=_number(vg, "ron_share", f"{where}.vg", low=0, high=1),
        vg_ratios=_list(vg, "w_ratios", f"{where}.vg", 0, open_low=False),
        vg_widths=_list(vg, "widths_um", f"{where}.vg", 0),
        vg_lengths=_list(vg, "lengths_um", f"{where}.vg", 0),
        simulated=int(_number(vg, "simulated", f"{where}.vg", low=0)),
        step_widths=_list(vg, "step_widths_um", f"{where}.vg", 0),
        step_error_max=_number(vg, "step_error_max_pct", f"{where}.vg", low=0, high=0.5),
        split_error=_number(section, "split_error", where, low=0, high=1, open_low=False),
        fixed=tuple(pinned),
    )
    if found.input_length < KIT_MIN_LENGTH_UM or min(found.vg_lengths) < KIT_MIN_LENGTH_UM:
        raise GonlayError(f"{where}: a switch length is under the kit's minimum of "
                          f"{KIT_MIN_LENGTH_UM:g} um")
    for key, widths in (("widths_um", found.vg_widths), ("step_widths_um", found.step_widths)):
        if min(widths) < 2 * KIT_MIN_WIDTH_UM:
            raise GonlayError(f"{where}.vg.{key} holds {min(widths):g} um, which leaves "
                              f"its half-width dummies under the kit's minimum width of "
                              f"{KIT_MIN_WIDTH_UM:g} um")
    return found


# ----------------------------------------------------------------------------
# on-resistance
# ----------------------------------------------------------------------------
def ron_curve(kit, condition, switch):
    """Input voltages and the switch's on-resistance over them (ohm)."""
    total = 0.0
    for kind, width in switch.devices:
        total = total + kit.conductance(condition, kind, switch.length, width)
    with np.errstate(divide="ignore"):
        return kit.vin(condition), np.where(total > 0, 1 / np.maximum(total, 1e-300), math.inf)


def ron_peak(kit, condition, switch):
    vin, ron = ron_curve(kit, condition, switch)
    index = int(np.argmax(ron))
    return float(ron[index]), float(vin[index])


def ron_at(kit, condition, switch, vin):
    axis, ron = ron_curve(kit, condition, switch)
    conductance = np.interp(vin, axis, 1 / ron)
    return math.inf if conductance <= 0 else 1 / conductance


def input_ron_limit(limits, c1, clock_hz, plan):
    """The smaller of the locked row and the settling of C1 in its share of a phase."""
    phase = 0.5 / clock_hz
    settling = relations.ron_max(c1, plan.settle_share * phase, plan.settle_error)
    return min(limits["tgate_ron_peak"]["max"] * 1e3, settling), settling


# ----------------------------------------------------------------------------
# charge
# ----------------------------------------------------------------------------
def _released(kit, condition, kind, length, width, node):
    """Charge that one device puts on its held side when it opens, equal split (C).

    While the channel exists, the gate's coupling through oxide and both
    overlaps splits equally between the sides. After the device turns off, only
    the held side's overlap couples.
    """
    vdd = condition[2]
    cox, cgov, vth = kit.charge(condition, kind, length, width, node)
    if kind == "nmos":
        on_swing = max(vdd - node - vth, 0.0)
        off_swing = vdd - on_swing
        return -(0.5 * (cox + 2 * cgov) * on_swing + cgov * off_swing)
    on_swing = max(node - vth, 0.0)
    off_swing = vdd - on_swing
    return 0.5 * (cox + 2 * cgov) * on_swing + cgov * off_swing


def _taken(kit, condition, kind, length, width, node):
    """Charge that a dummy with both ends on the node takes from it when it turns on (C)."""
    vdd = condition[2]
    cox, cgov, vth = kit.charge(condition, kind, length, width, node)
    if kind == "nmos":
        on_swing = max(vdd - node - vth, 0.0)
        return -((cox + 2 * cgov) * on_swing + 2 * cgov * (vdd - on_swing))
    on_swing = max(node - vth, 0.0)
    return (cox + 2 * cgov) * on_swing + 2 * cgov * (vdd - on_swing)


def pedestal_charge(kit, condition, switch, node, dummies=True):
    """Charge left on the held side after the switch opens (C)."""
    total = 0.0
    for kind, width in switch.devices:
        total += _released(kit, condition, kind, switch.length, width, node)
        if dummies:
            total -= _taken(kit, condition, kind, switch.length, width / 2, node)
    return total


# ----------------------------------------------------------------------------
# leakage
# ----------------------------------------------------------------------------
def terminal_current(kit, condition, switch, state):
    """Current that an open switch and the dummies on one side deliver into that side (A).

    state is the other side's place: lo, mid or hi (vcm -+ the swing).
    """
    total = np.zeros(4)
    for kind, width in switch.devices:
        total += kit.leakage(condition, kind, switch.length, width, "off" + state)
        total += kit.leakage(condition, kind, switch.length, width / 2, "on")
    return total


def closed_current(kit, condition, switch):
    """Current that a closed switch and its open dummies deliver into the node it joins (A)."""
    total = np.zeros(4)
    for kind, width in switch.devices:
        total += kit.leakage(condition, kind, switch.length, width, "on")
        # each open dummy has both ends on the node, and each end leaks as an open device
        total += 4 * kit.leakage(condition, kind, switch.length, width / 2, "offmid")
    return total


def droop(kit, condition, switch, hold, seconds):
    """Change of a held capacitor over the time with the other side at vcm -+ the swing (V)."""
    low = terminal_current(kit, condition, switch, "lo").sum() * seconds / hold
    high = terminal_current(kit, condition, switch, "hi").sum() * seconds / hold
    return low, high


def integrator_leakage(kit, condition, cells, c2, ota_input):
    """Charge per cycle that leakage puts on C2 at zero input, and its change of vout (V).

    The reset gate's and s4's vg side leak into vg the whole cycle. C1's top plate
    counts from the end of phase 1 to the end of phase 2, because s3 returns it
    to vcm in phase 1. ota_input is the OTA's own current into vg.
    """
    cycle = 2 * (PHASE_S + GAP_S)
    s3, s4, reset = cells["s3"], cells["s4"], cells["reset"]
    charge = (terminal_current(kit, condition, reset, "mid").sum() * cycle
              + terminal_current(kit, condition, s4, "mid").sum() * (PHASE_S + 2 * GAP_S)
              + terminal_current(kit, condition, s4, "mid").sum() * GAP_S
              + closed_current(kit, condition, s4).sum() * PHASE_S
              + terminal_current(kit, condition, s3, "mid").sum() * (PHASE_S + GAP_S)
              + ota_input * cycle)
    return -charge / c2


def vg_terminal_seconds():
    """Time per cycle that vg-side gate terminals leak onto C2, counted as in integrator_leakage (s)."""
    cycle = 2 * (PHASE_S + GAP_S)
    return cycle + (PHASE_S + 3 * GAP_S) + PHASE_S + (PHASE_S + GAP_S)


def droop_limit(leakage_share, ota_input, c2, hold=BENCH_HOLD_F, seconds=BENCH_WAIT_S):
    """Droop of one gate terminal in tgate_leak at which the vg-side gates fill the leakage share (V).

    The OTA's own input current takes its part of the share first, and every
    terminal is weighed by the time it leaks onto C2 in a cycle. A share that the
    OTA's input already fills gives a limit of zero or less.
    """
    return (leakage_share - abs(ota_input)) * c2 / hold * seconds / vg_terminal_seconds()


# ----------------------------------------------------------------------------
# predictions of one cell
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Figures:
    ron_peak: float           # ohm, worst over the conditions
    ron_peak_at: str
    ron_vcm: float            # ohm, worst over the conditions
    ron_vcm_at: str
    pedestal: float           # V on 1 pF at ff and the highest supply, worst over temperature
    pedestal_at: str
    uncompensated: float      # the same without dummies
    leakage: float            # A into one side at 85 C, the worst
    leakage_at: str
    parts: tuple              # channel, junction and gate shares of it


def label(condition):
    process, temp, vdd = condition
    return f"{process} {temp}C {vdd:g}V"


def figures(kit, switch, vcm, pedestal_node, conditions, hold=1e-12):
    peaks = {condition: ron_peak(kit, condition, switch)[0] for condition in conditions}
    at_vcm = {condition: ron_at(kit, condition, switch, vcm) for condition in conditions}
    peak = max(peaks, key=peaks.get)
    slow = max(at_vcm, key=at_vcm.get)

    fast = [condition for condition in conditions if condition[0] == "ff"
            and condition[2] == max(c[2] for c in conditions if c[0] == "ff")]
    pedestals = {condition: pedestal_charge(kit, condition, switch, pedestal_node(condition)) / hold
                 for condition in fast}
    worst = max(pedestals, key=lambda condition: abs(pedestals[condition]))
    bare = pedestal_charge(kit, worst, switch, pedestal_node(worst), dummies=False) / hold

    hot = [condition for condition in conditions if condition[1] == 85]
    leaks = {(condition, state): terminal_current(kit, condition, switch, state)
             for condition in hot for state in ("lo", "mid", "hi")}
    key = max(leaks, key=lambda item: abs(leaks[item].sum()))
    total = leaks[key].sum()
    return Figures(ron_peak=peaks[peak], ron_peak_at=label(peak), ron_vcm=at_vcm[slow],
                   ron_vcm_at=label(slow), pedestal=pedestals[worst], pedestal_at=label(worst),
                   uncompensated=bare, leakage=total,
                   leakage_at=f"{label(key[0])}, other side {key[1]}",
                   parts=tuple(float(value) for value in leaks[key][:3]))


# ----------------------------------------------------------------------------
# sizing
# ----------------------------------------------------------------------------
def _worst_peak(kit, switch, conditions):
    return max(ron_peak(kit, condition, switch)[0] for condition in conditions)


def _worst_vcm(kit, switch, conditions, vcm):
    return max(ron_at(kit, condition, switch, vcm) for condition in conditions)


def size_input(kit, plan, limit, conditions):
    """Smallest NMOS width on the grid whose gate meets the input switches' Ron share."""
    target = plan.input_ron_share * limit

    def switch(wn):
        wp = round(round(wn * plan.input_ratio / GRID_UM) * GRID_UM, 2)
        return Switch(round(wn, 2), wp, plan.input_length)

    steps = int(round(2 * KIT_MIN_WIDTH_UM / GRID_UM))
    largest = int(round(20 / GRID_UM))
    if _worst_peak(kit, switch(largest * GRID_UM), conditions) > target:
        raise GonlayError(f"tgate_ron_peak: no input switch up to {largest * GRID_UM:g} um "
                          f"reaches {target / 1e3:.4g} kohm")
    low, high = steps, largest
    if _worst_peak(kit, switch(low * GRID_UM), conditions) <= target:
        return switch(low * GRID_UM)
    while high - low > 1:
        middle = (low + high) // 2
        if _worst_peak(kit, switch(middle * GRID_UM), conditions) <= target:
            high = middle
        else:
            low = middle
    return switch(high * GRID_UM)


def vg_candidates(kit, plan, conditions, vcm):
    """Every vg-side gate of the design's lists that meets its Ron share at vcm, by area."""
    found = []
    for ratio, width, length in itertools.product(plan.vg_ratios, plan.vg_widths, plan.vg_lengths):
        switch = Switch(width, round(round(width * ratio / GRID_UM) * GRID_UM, 2), length)
        try:
            check_switch(switch, "switches.vg")
        except GonlayError:
            continue
        if _worst_vcm(kit, switch, conditions, vcm) <= plan.vg_ron_share * plan.vg_ron_max:
            found.append(switch)
    if not found:
        raise GonlayError(f"no vg-side switch of the design's lists reaches "
                          f"{plan.vg_ron_share * plan.vg_ron_max / 1e3:.4g} kohm at vcm")
    return sorted(found, key=lambda switch: (switch.area_um2, switch.wp, switch.length))


def cells_of(chosen):
    """Position to switch, and position to cell name, one cell per distinct size."""
    sizes = {}
    names = {}
    for position in POSITIONS:
        switch = chosen[position.name]
        base = CELLS[position.group]
        if base not in sizes:
            sizes[base] = switch
            names[position.name] = base
        elif sizes[base] == switch:
            names[position.name] = base
        else:
            names[position.name] = f"tgate_{position.name}"
    return names


# ----------------------------------------------------------------------------
# delta at one condition
# ----------------------------------------------------------------------------
def delta_point(kit, condition, chosen, c2, ota_v, ota_input, split_error, vcm, limit=None):
    """delta's shares at one condition for the chosen switches, with the limit there if known."""
    charge = 0.0
    allowance = 0.0
    # s3 leaves its held-side residue on C1's top plate, which phase 2 moves onto
    # C2; s4's closing and opening leave the negative of its own residue.
    for name, sign in (("s3", 1), ("s4", -1)):
        switch = chosen[name]
        residue = pedestal_charge(kit, condition, switch, vcm)
        bare = pedestal_charge(kit, condition, switch, vcm, dummies=False)
        charge += sign * residue
        allowance += split_error * abs(bare)
    leakage = integrator_leakage(kit, condition, chosen, c2, ota_input)
    through_ota = -ota_input * 2 * (PHASE_S + GAP_S) / c2
    return DeltaPoint(label(condition), ota=ota_v, charge=-charge / c2, leakage=leakage,
                      allowance=allowance / c2, ota_input=through_ota, limit=limit)
