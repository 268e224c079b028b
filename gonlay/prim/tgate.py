# ----------------------------------------------------------------------------
# tgate.py  transmission gates with half-width dummies in guard rings
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import __version__
from .. import layout as layout_export
from .. import units
from ..errors import GonlayError
from ..size.switches import GRID_UM, KIT_MIN_LENGTH_UM, KIT_MIN_WIDTH_UM, POSITIONS
from . import mos, ring, sizing
from . import output as output_files
from .wiring import Wiring, cell_grids

PORTS = ["a", "b", "clk", "clkb", "vdd", "vss"]
SWITCH = "S"
DUMMY_A = "A"
DUMMY_B = "B"

# supply, guard ring, model and the phase that closes each polarity's switch
KINDS = {
    "nmos": {"supply": "vss", "guard": "ptap", "model": "sg13_lv_nmos", "closes": "clk", "opens": "clkb"},
    "pmos": {"supply": "vdd", "guard": "ntap", "model": "sg13_lv_pmos", "closes": "clkb", "opens": "clk"},
}

# Each switch is one finger of its whole width and each dummy one of half of it.
# Split into two half-width fingers, the 0.74 um NMOS gate read 811 kohm at vcm
# at ss, 1.08 V and -40 C against 563 kohm whole, from the narrow-width shift of
# its threshold, so the switch keeps the single device that the sizing predicts.
DEVICES = {True: [DUMMY_A, SWITCH, DUMMY_B], False: [SWITCH]}
STRIPES = {DUMMY_A: ("a", "a"), SWITCH: ("a", "b"), DUMMY_B: ("b", "b")}
UNIT_GAP_NM = 300        # Activ to Activ between devices

# Clock tracks, nearest the gates first. The nearer track couples more onto b
# through the wiring, which moved the extracted pedestal by up to -0.05 mV at
# ff, 1.32 V. These orders balance the two clocks' coupling onto b: 0.075 and
# 0.078 fF in tgate, 0.023 and 0.036 fF in the NMOS-only gate, whose b dummy
# has b on both sides and so couples clkb more anyway.
ROWS_BELOW = ["a", "b"]
CLOCK_ROWS = {True: ["clkb", "clk"], False: ["clk", "clkb"]}

RING_GAP_NM = 600        # ptap ring to ntap ring, which holds NW.f with the NWell margin


@dataclass
class Tgate:
    cell: str
    position: str
    positions: list         # every position of the sizing that this size serves
    wn_nm: int
    wp_nm: int
    length_nm: int
    dummies: bool
    w_ratio: float = 0.0
    command: str = ""
    source: str = ""
    sized: dict = field(default_factory=dict)

    @property
    def kinds(self):
        return [kind for kind, width in (("nmos", self.wn_nm), ("pmos", self.wp_nm)) if width]

    def width(self, kind):
        return self.wn_nm if kind == "nmos" else self.wp_nm

    def letters(self):
        return DEVICES[self.dummies]

    def device_width(self, kind, letter):
        return self.width(kind) if letter == SWITCH else self.width(kind) // 2

    def gate_net(self, kind, letter):
        return KINDS[kind]["closes"] if letter == SWITCH else KINDS[kind]["opens"]

    @property
    def clocks(self):
        return CLOCK_ROWS["pmos" in self.kinds]

    @property
    def rails(self):
        """Supplies that no device of the cell uses, drawn as tracks across it."""
        return [KINDS[kind]["supply"] for kind in KINDS if kind not in self.kinds]


# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------
def device_nm(value_um, name):
    """A device width in nm, whose half-width dummy lies on the 5 nm grid too."""
    if value_um < KIT_MIN_WIDTH_UM:
        raise GonlayError(f"{name} of {value_um:g} um is below the kit's minimum of {KIT_MIN_WIDTH_UM:g} um")
    return mos.nm(value_um, name, 2 * mos.MANUFACTURING_GRID)


def plan(sizing_path, position="s1", w_ratio=None, half_dummies=False, w_um=None, l_um=None, cell=None,
         command=""):
    names = [known.name for known in POSITIONS]
    if position not in names:
        raise GonlayError(f"switch position {position!r} is not one of the integrator's: {', '.join(names)}")
    if w_ratio is not None and not (math.isfinite(w_ratio) and w_ratio > 0):
        raise GonlayError(f"--w-ratio must be a positive number, not {w_ratio:g}; an NMOS-only gate is "
                          f"drawn by giving the --position of a vg-side switch")
    for option, value in (("--w", w_um), ("--l", l_um)):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise GonlayError(f"{option} must be positive and finite, not {value:g} um")

    # ---- sizes, the sizing's unless given
    data = sizing.load(sizing_path)
    sized = sizing.value(data, "devices", "switches", position)
    sized_wn = sizing.number(data, "devices", "switches", position, "wn_um")
    sized_wp = units.finite(sizing.value(data, "devices", "switches", position, "wp_um"),
                            f"sizing key devices.switches.{position}.wp_um")
    if sized_wp < 0:
        raise GonlayError(f"sizing key devices.switches.{position}.wp_um must not be negative, not {sized_wp:g}")
    sized_length = sizing.number(data, "devices", "switches", position, "l_um")
    wn_um = w_um if w_um is not None else sized_wn
    length_um = l_um if l_um is not None else sized_length
    if w_ratio is not None and not sized_wp:
        raise GonlayError(f"position {position} is an NMOS-only gate in {sizing_path}, so --w-ratio has no "
                          f"PMOS to size")
    ratio = w_ratio if w_ratio is not None else sized_wp / sized_wn
    if w_ratio is None and w_um is None:
        wp_um = sized_wp
    else:
        wp_um = round(round(wn_um * ratio / GRID_UM) * GRID_UM, 2)
        if sized_wp and not wp_um:
            raise GonlayError(f"PMOS width of {wn_um * ratio:g} um rounds to 0 on the {GRID_UM:g} um grid, "
                              f"below the kit's minimum of {KIT_MIN_WIDTH_UM:g} um")
    if length_um < KIT_MIN_LENGTH_UM:
        raise GonlayError(f"gate length of {length_um:g} um is below the kit's minimum of "
                          f"{KIT_MIN_LENGTH_UM:g} um")
    gate = Tgate(cell="", position=position, positions=[], wn_nm=device_nm(wn_um, "NMOS width"),
                 wp_nm=device_nm(wp_um, "PMOS width") if wp_um else 0,
                 length_nm=mos.nm(length_um, "gate length"), dummies=half_dummies, w_ratio=ratio,
                 command=command, source=str(sizing_path), sized=dict(sized))

    # ---- positions of the sizing that this cell and size serve
    gate.cell = cell or sizing.value(data, "devices", "switches", position, "cell")
    drawn = (gate.wn_nm, gate.wp_nm, gate.length_nm)
    for name in names:
        entry = sizing.value(data, "devices", "switches", name)
        if entry.get("cell") != gate.cell:
            continue
        try:
            size = tuple(round(float(entry[key]) * 1000) for key in ("wn_um", "wp_um", "l_um"))
        except (KeyError, TypeError, ValueError):
            continue
        if size == drawn:
            gate.positions.append(name)
    return gate


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
def netlist(gate):
    length = mos.microns(gate.length_nm)
    dummies = "a half-width dummy on the opposite phase at each side" if gate.dummies else "no dummies"
    lines = [
        f"* {gate.cell}: generated by gonlay {__version__}, {gate.command or 'gonlay prim tgate'}",
        "* do not edit, regenerate with the command above",
        f"* devices drawn by the SG13_dev PCells (drawer pcell), one finger each, {dummies}",
        f".subckt {gate.cell} {' '.join(PORTS)}",
        f"* gonlay: switch positions {' '.join(gate.positions) or 'none'} wn {gate.wn_nm / 1000:g} "
        f"wp {gate.wp_nm / 1000:g} l {gate.length_nm / 1000:g}",
    ]
    for kind in gate.kinds:
        prefix = kind[0]
        spec = KINDS[kind]
        lines.append(f"x{prefix} a {spec['closes']} b {spec['supply']} {spec['model']} "
                     f"w={mos.microns(gate.width(kind))} l={length} ng=1")
        if gate.dummies:
            half = f"w={mos.microns(gate.width(kind) // 2)} l={length} ng=1"
            for side in ("a", "b"):
                lines.append(f"x{prefix}_dummy_{side} {side} {spec['opens']} {side} {spec['supply']} "
                             f"{spec['model']} {half}")
    lines += [f".ends {gate.cell}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def draw(gate, tech, cache_dir):
    track = tech.grid("mos_track")
    stripe = tech.grid("mos_stripe")
    pitch = track["width"] + track["space"]

    # ---- one PCell per device, gate contacts on row 0
    rows, templates = {}, {}
    for kind in gate.kinds:
        templates[kind] = tech.pcell_template(kind, cache_dir)
        rows[kind] = []
        for letter in gate.letters():
            row = mos.Row(device=kind, finger_nm=gate.device_width(kind, letter), length_nm=gate.length_nm,
                          fingers=1)
            mos.harvest_row(tech, templates[kind], row)
            row.y = -mos.GATE_ROW_OFFSET - row.finger_nm
            rows[kind].append((letter, row))
    placed = [row for devices in rows.values() for _, row in devices]
    inside = -pitch
    if any(inside < row.y for row in placed):
        raise GonlayError("no routing row falls inside the Activ; the finger is too narrow")
    first_below = ((min(row.y for row in placed) - pitch // 2) // pitch) * pitch
    rows_y = {"gate": 0, "inside": inside}
    for number, net in enumerate(gate.clocks + gate.rails, start=1):
        rows_y[net] = number * pitch
    for number, net in enumerate(ROWS_BELOW):
        rows_y[net] = first_below - number * pitch
    low = min(rows_y.values()) - track["width"] // 2
    high = max(rows_y.values()) + track["width"] // 2

    # ---- NMOS at the left in its ptap ring, PMOS at the right in its ntap ring
    guards = {}
    left = 0
    for kind in gate.kinds:
        reach = ring.CLEARANCE_NM + ring.KINDS[KINDS[kind]["guard"]][1] + ring.STEP
        margin = ring.NWELL_MARGIN_NM if kind == "pmos" else 0
        x = left + margin + reach
        for _, row in rows[kind]:
            row.x = x - row.bbox[0]
            row.x = -(-row.x // mos.PLACEMENT_STEP) * mos.PLACEMENT_STEP
            x = row.x + row.activ_width + UNIT_GAP_NM
        first, last = rows[kind][0][1], rows[kind][-1][1]
        guards[kind] = ring.around(KINDS[kind]["guard"], (first.x + first.bbox[0], low, last.x + last.bbox[2], high))
        left = guards[kind].outer[2] + margin + RING_GAP_NM

    # ---- columns: rings, stripes and gates
    columns = {}
    for kind in gate.kinds:
        guard = guards[kind]
        for x in guard.columns:
            columns[x] = tech.grid(guard.track)["width"]
        for _, row in rows[kind]:
            for x in (*row.stripes, row.gate_centre(0)):
                columns[row.x + x] = stripe["width"]
    ordered_columns = sorted(columns.items())
    column_index = {x: index for index, (x, _) in enumerate(ordered_columns)}

    design = Design(name=gate.cell, libname="gonlay")
    wiring, contacts, row_index = cell_grids(design, tech, "tgate", ordered_columns, rows_y, stripe, track)

    spans = {}
    for kind in gate.kinds:
        for number, (letter, row) in enumerate(rows[kind]):

            # ---- device
            placement = tech.placement_grid(f"{kind}_{number}", mos.PLACEMENT_STEP, pitch, offset_y=row.y)
            instance = templates[kind].generate(name=f"{kind}_{number}", params=row.params)
            instance.params = {"pcell": row.params}
            design.place(inst=instance, grid=placement,
                         mn=[row.x // mos.PLACEMENT_STEP, (row.y - row.y % pitch) // pitch])
            if [int(value) for value in instance.xy] != [row.x, row.y]:
                raise GonlayError(f"{kind} device placed at {instance.xy}, not {(row.x, row.y)}")

            # ---- gate: poly up to a contact, Metal1 up to the phase's track
            net = gate.gate_net(kind, letter)
            x0, x1 = row.gates[0]
            design.append(Rect(xy=[[row.x + x0, row.activ_top], [row.x + x1, 0]], layer=["GatPoly", "drawing"],
                               netname=net))
            column = column_index[row.x + row.gate_centre(0)]
            contacts.via((column, row_index["gate"]), net)
            wiring.route([(column, row_index["gate"]), (column, row_index[net])], net, vias=[False, True])
            spans.setdefault(net, []).append(column)

            # ---- source and drain down to a and b
            for x, net in zip(row.stripes, STRIPES[letter]):
                column = column_index[row.x + x]
                wiring.route([(column, row_index["inside"]), (column, row_index[net])], net, vias=[False, True])
                spans.setdefault(net, []).append(column)

        # ---- ring, and one pSD over the PMOS devices
        guard = guards[kind]
        supply = KINDS[kind]["supply"]
        ring.draw(design, tech, cache_dir, guard, supply)
        loop = tech.grid(guard.track)
        bars = Wiring(design, tech.routing_grid(f"{kind}_pin", [(guard.left, loop["width"]),
                                                                (guard.right, loop["width"])],
                                                [(guard.bottom, loop["width"])], "via1", loop["layer"],
                                                loop["layer"]))
        bars.pin(supply, (0, 0), (1, 0))
        if kind == "pmos":
            # one pSD over every device, because unequal heights would leave pSD notches
            boxes = []
            for _, row in rows[kind]:
                for x0, y0, x1, y1 in templates[kind].harvested(row.params)["shapes"][tech.gds_key("pSD")]:
                    boxes.append((row.x + x0, row.y + y0, row.x + x1, row.y + y1))
            design.append(Rect(xy=[[min(box[0] for box in boxes), min(box[1] for box in boxes)],
                                   [max(box[2] for box in boxes), max(box[3] for box in boxes)]],
                               layer=["pSD", "drawing"]))

    # ---- rails of unused supplies, and of a clock that no gate takes, run across the cell
    for net in gate.rails + [net for net in gate.clocks if net not in spans]:
        spans[net] = [0, len(ordered_columns) - 1]

    # ---- tracks and pins, a lone via's track one column longer for Metal2's least area
    for net in ROWS_BELOW + gate.clocks + gate.rails:
        start, end = min(spans[net]), max(spans[net])
        if start == end:
            end = start + 1
        wiring.route([(start, row_index[net]), (end, row_index[net])], net)
        wiring.pin(net, (start, row_index[net]), (end, row_index[net]))

    return layout_export.export(design, tech), design, guards


def summarise(gate, guards):
    return {
        "cell": gate.cell,
        "ports": PORTS,
        "position": gate.position,
        "positions": gate.positions,
        "wn_um": gate.wn_nm / 1000,
        "wp_um": gate.wp_nm / 1000,
        "l_um": gate.length_nm / 1000,
        "w_ratio": round(gate.wp_nm / gate.wn_nm, 4),
        "half_dummies": gate.dummies,
        "devices": "".join(gate.letters()),
        "stripes": [list(STRIPES[letter]) for letter in gate.letters()],
        "device_w_um": {kind: [gate.device_width(kind, letter) / 1000 for letter in gate.letters()]
                        for kind in gate.kinds},
        "gates": {kind: [gate.gate_net(kind, letter) for letter in gate.letters()] for kind in gate.kinds},
        "rails": gate.rails,
        "guards": {kind: {"kind": guard.kind,
                          "ring_um": [value / 1000 for value in (guard.left, guard.bottom, guard.right, guard.top)]}
                   for kind, guard in guards.items()},
        "sized": gate.sized,
        "sizing": gate.source,
    }


def build(gate, tech, output, cache_dir):
    program, _, guards = draw(gate, tech, cache_dir)
    return output_files.write_cell(program, output, netlist(gate), summarise(gate, guards))
