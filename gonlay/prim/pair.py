# ----------------------------------------------------------------------------
# pair.py  interdigitated NMOS input pair in a ptap ring
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import __version__
from .. import layout as layout_export
from ..errors import GonlayError
from . import mos, ring, sizing
from . import output as output_files
from .wiring import cell_grids

PORTS = ["inp", "inn", "drain_a", "drain_b", "tail", "vss"]
GATE = {"A": "inp", "B": "inn", "D": "vss"}
DRAIN = {"A": "drain_a", "B": "drain_b"}
SOURCE = "tail"
LETTERS = "AB"

# track rows above the gate contacts and below the Activ, nearest first
ROWS_ABOVE = ["inp", "inn", "vss"]
ROWS_BELOW = ["tail", "drain_a", "drain_b"]


@dataclass
class Pair:
    cell: str
    pattern: str
    order: str              # unit order without the end dummies
    units: int              # per device
    unit_nm: int            # width of one unit, drawn as two fingers around its drain
    length_nm: int
    model: str
    guard: str
    command: str = ""
    source: str = ""
    fingers: list = field(default_factory=list)       # device letter of each finger, dummies D
    stripes: list = field(default_factory=list)       # net of each source or drain stripe

    @property
    def finger_nm(self):
        return self.unit_nm // 2


# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------
def unit_order(pattern, units):
    """Units of A and B in a row: the pattern, then its mirror, and so on."""
    if not pattern or any(letter not in LETTERS for letter in pattern):
        unknown = sorted(set(pattern) - set(LETTERS)) or ["(empty)"]
        raise GonlayError(f"pattern {pattern!r} has unknown letters {', '.join(unknown)}; only A and B are drawn")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b:
        raise GonlayError(f"pattern {pattern} places {count_a} A and {count_b} B, so its centroids differ")
    if units < 1 or units % count_a:
        raise GonlayError(f"{units} units per device can't be drawn as {pattern}, "
                          f"which places {count_a} of each per repeat")
    tiles = [pattern if index % 2 == 0 else pattern[::-1] for index in range(units // count_a)]
    order = "".join(tiles)
    centres = {letter: sum(index for index, value in enumerate(order) if value == letter) / units for letter in LETTERS}
    if abs(centres["A"] - centres["B"]) > 1e-9:
        raise GonlayError(f"{order} puts the centroid of A at unit {centres['A']:g} and of B at {centres['B']:g}; "
                          f"the two must coincide")
    return order


def plan(sizing_path, pattern=None, guard="ptap", units=None, w_um=None, l_um=None, cell="pair", command=""):
    ring.check_kind(guard)
    if guard != "ptap":
        raise GonlayError(f"an NMOS pair needs a ptap ring tied to vss, not an {guard} ring")
    data = None
    if pattern is None or units is None or w_um is None or l_um is None:
        data = sizing.load(sizing_path)
    if data is not None:
        model = sizing.value(data, "devices", "pair", "model")
        if sizing.value(data, "devices", "pair", "kind") != "nmos":
            raise GonlayError("devices.pair.kind must be nmos")
    else:
        model = "sg13_lv_nmos"
    if units is None:
        sides = sizing.value(data, "devices", "pair", "units")
        counts = {sizing.number(data, "devices", "pair", "units", side) for side in ("a", "b")}
        if len(counts) != 1:
            raise GonlayError(f"devices.pair.units gives the two sides {sides}; a pair needs equal units")
        units = int(counts.pop())
    if pattern is None:
        pattern = sizing.value(data, "devices", "pair", "order")
    if w_um is None:
        w_um = sizing.number(data, "devices", "pair", "w_um")
    if l_um is None:
        l_um = sizing.number(data, "devices", "pair", "l_um")
    if w_um <= 0 or l_um <= 0:
        raise GonlayError(f"device size must be positive, not w {w_um} um and l {l_um} um")

    pattern = str(pattern).upper()
    order = unit_order(pattern, units)
    # a unit is two fingers, so its width takes twice the manufacturing grid
    pair = Pair(cell=cell, pattern=pattern, order=order, units=units,
                unit_nm=mos.nm(w_um, "unit width", 2 * mos.MANUFACTURING_GRID),
                length_nm=mos.nm(l_um, "gate length", mos.MANUFACTURING_GRID), model=model, guard=guard,
                command=command, source=str(sizing_path) if data is not None else "")

    # each unit is source, drain, source, and neighbours share their sources
    pair.fingers = ["D"] + [letter for letter in order for _ in range(2)] + ["D"]
    units_stripes = [SOURCE] + [net for letter in order for net in (DRAIN[letter], SOURCE)]
    pair.stripes = [SOURCE] + units_stripes + [SOURCE]
    return pair


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
def netlist(pair):
    length = mos.microns(pair.length_nm)
    lines = [
        f"* {pair.cell}: generated by gonlay {__version__}, {pair.command or 'gonlay prim pair'}",
        "* do not edit, regenerate with the command above",
        "* devices drawn by the SG13_dev PCells (drawer pcell), each unit as two fingers around its drain,",
        "* end dummies with source and drain on tail and gate on vss",
        f".subckt {pair.cell} {' '.join(PORTS)}",
    ]
    index = {"A": 0, "B": 0}
    for letter in pair.order:
        side = letter.lower()
        lines.append(f"x{side}_{index[letter]} {DRAIN[letter]} {GATE[letter]} {SOURCE} vss {pair.model} "
                     f"w={mos.microns(pair.unit_nm)} l={length} ng=2")
        index[letter] += 1
    for number in range(2):
        lines.append(f"xdummy_{number} {SOURCE} vss {SOURCE} vss {pair.model} "
                     f"w={mos.microns(pair.finger_nm)} l={length} ng=1")
    lines += [f".ends {pair.cell}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def draw(pair, tech, cache_dir):
    template = tech.pcell_template("nmos", cache_dir)
    row = mos.Row(device="nmos", finger_nm=pair.finger_nm, length_nm=pair.length_nm, fingers=len(pair.fingers))
    mos.harvest_row(tech, template, row)

    track = tech.grid("mos_track")
    stripe = tech.grid("mos_stripe")
    pitch = track["width"] + track["space"]

    # ---- rows: gate contacts on row 0, tracks on the pitch above and below
    gate_y = 0
    row.y = gate_y - mos.GATE_ROW_OFFSET - row.finger_nm
    inside = -pitch
    if inside < row.y:
        raise GonlayError("no routing row falls inside the Activ; the finger is too narrow")
    first_below = ((row.y - pitch // 2) // pitch) * pitch
    rows_y = {"gate": gate_y, "inside": inside}
    for number, net in enumerate(ROWS_ABOVE, start=1):
        rows_y[net] = gate_y + number * pitch
    for number, net in enumerate(ROWS_BELOW):
        rows_y[net] = first_below - number * pitch

    # ---- columns: ring, stripes and gates
    row.x = 0
    inner = (row.bbox[0], rows_y[ROWS_BELOW[-1]] - track["width"] // 2,
             row.bbox[2], rows_y[ROWS_ABOVE[-1]] + track["width"] // 2)
    guard = ring.around(pair.guard, inner)
    columns = [(guard.left, tech.grid(guard.track)["width"])]
    stripe_column, gate_column = [], []
    for index, x in enumerate(row.stripes):
        stripe_column.append(len(columns))
        columns.append((x, stripe["width"]))
        if index < len(row.gates):
            gate_column.append(len(columns))
            columns.append((row.gate_centre(index), stripe["width"]))
    columns.append((guard.right, tech.grid(guard.track)["width"]))

    design = Design(name=pair.cell, libname="gonlay")
    wiring, contacts, row_index = cell_grids(design, tech, "mos", columns, rows_y, stripe, track)

    # ---- device row
    placement = tech.placement_grid("row", mos.PLACEMENT_STEP, pitch, offset_y=row.y)
    instance = template.generate(name="row", params=row.params)
    instance.params = {"pcell": row.params}
    design.place(inst=instance, grid=placement, mn=[row.x // mos.PLACEMENT_STEP, (row.y - row.y % pitch) // pitch])
    if [int(value) for value in instance.xy] != [row.x, row.y]:
        raise GonlayError(f"row placed at {instance.xy}, not {(row.x, row.y)}")

    # ---- gates: poly up to a contact, Metal1 up to the gate's track
    spans = {}
    for finger, letter in enumerate(pair.fingers):
        net = GATE[letter]
        x0, x1 = row.gates[finger]
        design.append(Rect(xy=[[x0, row.activ_top], [x1, gate_y]], layer=["GatPoly", "drawing"], netname=net))
        column = gate_column[finger]
        contacts.via((column, row_index["gate"]), net)
        wiring.route([(column, row_index["gate"]), (column, row_index[net])], net, vias=[False, True])
        spans.setdefault(net, []).append(column)

    # ---- sources and drains down to their tracks
    for index, net in enumerate(pair.stripes):
        column = stripe_column[index]
        wiring.route([(column, row_index["inside"]), (column, row_index[net])], net, vias=[False, True])
        spans.setdefault(net, []).append(column)

    # ---- ring, strapped to vss at both ends of the vss track
    ring.draw(design, tech, cache_dir, guard, "vss")
    last = len(columns) - 1
    spans["vss"] += [0, last]
    for column in (0, last):
        wiring.via((column, row_index["vss"]), "vss")

    # ---- tracks and pins
    for net in PORTS:
        low, high = min(spans[net]), max(spans[net])
        wiring.route([(low, row_index[net]), (high, row_index[net])], net)
        wiring.pin(net, (low, row_index[net]), (high, row_index[net]))

    return layout_export.export(design, tech), design, guard


def summarise(pair, guard):
    positions = {letter: [index for index, value in enumerate(pair.order) if value == letter] for letter in LETTERS}
    return {
        "cell": pair.cell,
        "ports": PORTS,
        "pattern": pair.pattern,
        "order": "D" + pair.order + "D",
        "units_per_device": pair.units,
        "unit_w_um": pair.unit_nm / 1000,
        "finger_w_um": pair.finger_nm / 1000,
        "l_um": pair.length_nm / 1000,
        "model": pair.model,
        "fingers": "".join(pair.fingers),
        "stripes": pair.stripes,
        "centroid_unit": {letter: sum(found) / len(found) for letter, found in positions.items()},
        "guard": pair.guard,
        "ring_um": [value / 1000 for value in (guard.left, guard.bottom, guard.right, guard.top)],
        "sizing": pair.source,
    }


def build(pair, tech, output, cache_dir):
    program, _, guard = draw(pair, tech, cache_dir)
    return output_files.write_cell(program, output, netlist(pair), summarise(pair, guard))
