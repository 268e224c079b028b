# ----------------------------------------------------------------------------
# mirror.py  cascoded current mirrors in a guard ring
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import __version__
from .. import layout as layout_export
from ..errors import GonlayError
from ..roles import ROLES, centroid, centroid_order, fold
from . import mos, ring, sizing
from . import output as output_files
from .wiring import cell_grids

# supply, guard ring and sizing role of each polarity
KINDS = {
    "nmos": {"supply": "vss", "guard": "ptap", "role": "bias", "model": "sg13_lv_nmos"},
    "pmos": {"supply": "vdd", "guard": "ntap", "role": "fold", "model": "sg13_lv_pmos"},
}
GATES = ("stacked", "port")
RATIO = re.compile(r"^\s*\d+(\s*:\s*\d+)+\s*$")

REFERENCE = "R"
REPLICA = "V"
DUMMY = "D"
OUTPUT_LETTERS = "ABCEFGHIJKLMNOPQSTUWXYZ"

UNIT_GAP_NM = 300        # Activ to Activ between units, pSD of neighbours merges


@dataclass
class Device:
    name: str               # reference, out1, ...
    letter: str
    units: int
    cascode_units: int = 0
    sized_as: str = ""      # the sizing's name of the device

    @property
    def port(self):
        return "ref" if self.name == "reference" else self.name

    @property
    def mid(self):
        return "mid" + self.name[3:]


@dataclass
class Mirror:
    cell: str
    kind: str
    role: str
    model: str
    devices: list
    unit_nm: int
    length_nm: int
    order: str
    cascode: bool = False
    gate: str = "stacked"
    cascode_unit_nm: int = 0
    cascode_length_nm: int = 0
    cascode_order: str = ""
    replica: int = 0
    dummies: int = 1
    rows: int = 1
    grid: list = field(default_factory=list)            # folded mirror rows, bottom first
    cascode_grid: list = field(default_factory=list)
    cascode_volts: dict = field(default_factory=dict)
    command: str = ""
    source: str = ""

    @property
    def supply(self):
        return KINDS[self.kind]["supply"]

    @property
    def guard(self):
        return KINDS[self.kind]["guard"]

    @property
    def outputs(self):
        return self.devices[1:]

    @property
    def ports(self):
        names = ["ref"]
        if self.cascode and self.gate == "port":
            names.append("cg")
        if self.replica:
            names.append("rep")
        names += [device.port for device in self.outputs]
        if self.cascode:
            names += [device.mid for device in self.outputs]
        return names + [self.supply]

    # ---- nets of each device terminal
    @property
    def mirror_gate(self):
        return "gate" if self.cascode and self.gate == "stacked" else "ref"

    @property
    def cascode_gate(self):
        return "ref" if self.gate == "stacked" else "cg"

    def lower_drain(self, device):
        if not self.cascode:
            return device.port
        if device.name == "reference":
            return "gate" if self.gate == "stacked" else "ref_mid"
        return device.mid


# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------
def parse_ratio(text, name="ratio"):
    if not RATIO.match(str(text)):
        raise GonlayError(f"{name} {text!r} must be whole numbers joined by colons, reference first, "
                          f"for example 1:2 or 1:2:2")
    parts = [int(part) for part in str(text).split(":")]
    if 0 in parts:
        raise GonlayError(f"{name} {text!r} has a zero part; every device needs at least one unit")
    return parts


def scaled(parts, reference_units, name):
    """Unit counts of a ratio whose first part becomes reference_units."""
    if reference_units < 1:
        raise GonlayError(f"the reference needs at least one unit, not {reference_units}")
    if reference_units % parts[0]:
        raise GonlayError(f"{reference_units} reference units are no multiple of the {name}'s first part "
                          f"{parts[0]}; give --units")
    step = reference_units // parts[0]
    return [part * step for part in parts]


def centroids(order, letters):
    found = {}
    for letter in letters:
        places = [index for index, value in enumerate(order) if value == letter]
        found[letter] = sum(places) / len(places)
    return found


def check_order(order, counts, row):
    """An order holding exactly the counts, every device on the row's centre."""
    drawn = {letter: order.count(letter) for letter in set(order)}
    if drawn != {letter: count for letter, count in counts.items() if count}:
        raise GonlayError(f"{row} order {order} holds {drawn}, not the unit counts {counts}")
    centre = (len(order) - 1) / 2
    for letter, place in centroids(order, drawn).items():
        if abs(place - centre) > 1e-9:
            raise GonlayError(f"{row} order {order} puts the centroid of {letter} at unit {place:g}, "
                              f"off the row's centre {centre:g}")
    return order


def check_fold(grid, counts, row):
    """Rows of equal length holding exactly the counts, every device on the array's centre."""
    if len({len(line) for line in grid}) != 1:
        raise GonlayError(f"{row} folds into rows of unequal length: {' / '.join(grid)}")
    drawn = {letter: "".join(grid).count(letter) for letter in set("".join(grid))}
    if drawn != {letter: count for letter, count in counts.items() if count}:
        raise GonlayError(f"{row} fold {' / '.join(grid)} holds {drawn}, not the unit counts {counts}")
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for letter in sorted(drawn):
        place = centroid(grid, letter)
        if max(abs(place[0] - centre[0]), abs(place[1] - centre[1])) > 1e-9:
            raise GonlayError(f"{row} fold {' / '.join(grid)} puts the centroid of {letter} at row {place[0]:g}, "
                              f"unit {place[1]:g}, off the array's centre {centre[0]:g}, {centre[1]:g}")
    return grid


def folded(order, counts, rows, row):
    if rows == 1:
        return [order]
    try:
        grid = fold(counts, rows, order)
    except GonlayError as error:
        raise GonlayError(f"{row} can't be folded: {error}") from None
    return check_fold(grid, counts, row)


def row_order(counts, rows, row):
    """A common-centroid order of the counts, read row by row from its fold when there are several."""
    if rows == 1:
        return centroid_order(counts)
    return "".join(folded(None, counts, rows, row))


def nm(value_um, name):
    if value_um <= 0:
        raise GonlayError(f"{name} must be positive, not {value_um} um")
    return mos.nm(value_um, name)


def plan(sizing_path, kind="nmos", ratio=None, cascode=False, dummies=1, role=None, units=None,
         cascode_ratio=None, replica=None, gate=None, w_um=None, l_um=None, cascode_w_um=None,
         cascode_l_um=None, rows=1, cell=None, command=""):
    if kind not in KINDS:
        raise GonlayError(f"mirror type {kind!r} is unknown; gonlay draws {', '.join(KINDS)}")
    if dummies is None or dummies < 0:
        raise GonlayError(f"--dummies must be 0 or more, not {dummies}")
    if rows is None or rows < 1:
        raise GonlayError(f"--rows must be 1 or more, not {rows}")
    if gate is not None and gate not in GATES:
        raise GonlayError(f"cascode gate {gate!r} is unknown; use {' or '.join(GATES)}")
    if not cascode and (cascode_ratio or replica or gate or cascode_w_um or cascode_l_um):
        raise GonlayError("cascode options need --cascode")
    if ratio is None and (cascode_ratio is not None or units is not None):
        raise GonlayError("--units and --cascode-ratio scale a --ratio; without --ratio the sizing's units are drawn")
    parts = parse_ratio(ratio) if ratio is not None else None
    cascode_parts = parse_ratio(cascode_ratio, "cascode ratio") if cascode_ratio is not None else None

    role = role or KINDS[kind]["role"]
    cascode_role = f"{role}_cascode"
    data = sizing.load(sizing_path)
    if sizing.value(data, "devices", role, "kind") != kind:
        raise GonlayError(f"devices.{role}.kind is {sizing.value(data, 'devices', role, 'kind')}, not {kind}")
    model = sizing.value(data, "devices", role, "model")
    letters = ROLES.get(role, (kind, {}))[1]
    sized_units = dict(sizing.value(data, "devices", role, "units"))
    if "reference" not in sized_units and (parts is None or units is None):
        raise GonlayError(f"devices.{role}.units has no reference, so it is no mirror; give --ratio and --units")

    # ---- unit counts and orders
    if parts is not None:
        reference_units = units if units is not None else int(sizing.number(data, "devices", role, "units",
                                                                            "reference"))
        counts = scaled(parts, reference_units, "ratio")
        names = ["reference"] + [f"out{index}" for index in range(1, len(parts))]
        if len(parts) - 1 > len(OUTPUT_LETTERS):
            raise GonlayError(f"ratio {ratio!r} has more outputs than gonlay names")
        devices = [Device(name, REFERENCE if index == 0 else OUTPUT_LETTERS[index - 1], count)
                   for index, (name, count) in enumerate(zip(names, counts))]
        order = row_order({device.letter: device.units for device in devices}, rows, "mirror row")
    else:
        outputs = [name for name in sized_units if name != "reference" and name != "replica"]
        devices = [Device("reference", letters.get("reference", REFERENCE),
                          int(sizing.number(data, "devices", role, "units", "reference")), sized_as="reference")]
        for index, name in enumerate(outputs, start=1):
            devices.append(Device(f"out{index}", letters.get(name, OUTPUT_LETTERS[index - 1]),
                                  int(sizing.number(data, "devices", role, "units", name)), sized_as=name))
        order = sizing.value(data, "devices", role, "order")
    letter_counts = {device.letter: device.units for device in devices}
    check_order(order, letter_counts, "mirror row")
    grid = folded(order, letter_counts, rows, "mirror row")

    mirror = Mirror(cell=cell or ("mirror" if kind == "nmos" else "mirror_p"), kind=kind, role=role,
                    model=model, devices=devices,
                    unit_nm=nm(w_um if w_um is not None else sizing.number(data, "devices", role, "w_um"),
                               "unit width"),
                    length_nm=nm(l_um if l_um is not None else sizing.number(data, "devices", role, "l_um"),
                                 "gate length"),
                    order=order, cascode=cascode, dummies=dummies, rows=rows, grid=grid, command=command,
                    source=str(sizing_path))
    if not cascode:
        return mirror

    # ---- cascode row
    mirror.gate = gate or sizing.value(data, "cascode_gates_v", cascode_role, "gate")
    if mirror.gate not in GATES:
        raise GonlayError(f"cascode_gates_v.{cascode_role}.gate is {mirror.gate!r}, not {' or '.join(GATES)}")
    mirror.cascode_volts = dict(sizing.value(data, "cascode_gates_v", cascode_role, "volts"))
    mirror.cascode_unit_nm = nm(cascode_w_um if cascode_w_um is not None
                                else sizing.number(data, "devices", cascode_role, "w_um"), "cascode unit width")
    mirror.cascode_length_nm = nm(cascode_l_um if cascode_l_um is not None
                                  else sizing.number(data, "devices", cascode_role, "l_um"), "cascode gate length")
    if parts is not None:
        if cascode_parts is not None and len(cascode_parts) != len(parts):
            raise GonlayError(f"cascode ratio {cascode_ratio!r} has {len(cascode_parts)} parts, "
                              f"the ratio {ratio!r} {len(parts)}")
        cascode_counts = scaled(cascode_parts, devices[0].units, "cascode ratio") if cascode_parts else counts
        for device, count in zip(devices, cascode_counts):
            device.cascode_units = count
        mirror.replica = replica or 0
        counts = {device.letter: device.cascode_units for device in devices}
        counts[REPLICA] = mirror.replica
        cascode_order = row_order({letter: count for letter, count in counts.items() if count}, rows, "cascode row")
    else:
        cascode_units = dict(sizing.value(data, "devices", cascode_role, "units"))
        for device in devices:
            device.cascode_units = int(sizing.number(data, "devices", cascode_role, "units", device.sized_as))
        mirror.replica = replica if replica is not None else int(cascode_units.get("replica", 0))
        counts = {device.letter: device.cascode_units for device in devices}
        counts[letters.get("replica", REPLICA)] = mirror.replica
        cascode_order = sizing.value(data, "devices", cascode_role, "order")
        if mirror.replica != cascode_units.get("replica", 0):
            cascode_order = row_order({letter: count for letter, count in counts.items() if count}, rows,
                                      "cascode row")
    if mirror.replica < 0:
        raise GonlayError(f"--replica must be 0 or more, not {mirror.replica}")
    if mirror.replica and mirror.gate != "port":
        raise GonlayError("a replica needs the cascode gate on a port (--cascode-gate port)")
    mirror.cascode_order = check_order(cascode_order, counts, "cascode row")
    mirror.cascode_grid = folded(mirror.cascode_order, counts, rows, "cascode row")
    return mirror


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
def netlist(mirror):
    supply = mirror.supply
    unit = f"w={mos.microns(mirror.unit_nm)} l={mos.microns(mirror.length_nm)} ng=1"
    lines = [
        f"* {mirror.cell}: generated by gonlay {__version__}, {mirror.command or 'gonlay prim mirror'}",
        "* do not edit, regenerate with the command above",
        "* devices drawn by the SG13_dev PCells (drawer pcell), one finger per unit,",
        f"* dummies with every terminal on {supply}",
        f".subckt {mirror.cell} {' '.join(mirror.ports)}",
    ]
    for device in mirror.devices:
        for index in range(device.units):
            lines.append(f"x{device.name}_{index} {mirror.lower_drain(device)} {mirror.mirror_gate} {supply} "
                         f"{supply} {mirror.model} {unit}")
    if mirror.cascode:
        cascode = f"w={mos.microns(mirror.cascode_unit_nm)} l={mos.microns(mirror.cascode_length_nm)} ng=1"
        for device in mirror.devices:
            for index in range(device.cascode_units):
                lines.append(f"x{device.name}_cascode_{index} {device.port} {mirror.cascode_gate} "
                             f"{mirror.lower_drain(device)} {supply} {mirror.model} {cascode}")
        for index in range(mirror.replica):
            lines.append(f"xreplica_{index} cg cg rep {supply} {mirror.model} {cascode}")
        sizes = [("", unit), ("cascode_", cascode)]
    else:
        sizes = [("", unit)]
    for prefix, size in sizes:
        for index in range(2 * mirror.dummies * mirror.rows):
            lines.append(f"x{prefix}dummy_{index} {supply} {supply} {supply} {supply} {mirror.model} {size}")
    lines += [f".ends {mirror.cell}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
@dataclass
class Unit:
    letter: str
    gate: str
    source: str
    drain: str

    @property
    def dummy(self):
        return self.letter == DUMMY


def row_units(mirror, cascode, order):
    """Units of one row from left to right, dummies at both ends."""
    supply = mirror.supply
    by_letter = {device.letter: device for device in mirror.devices}
    dummies = [Unit(DUMMY, supply, supply, supply)] * mirror.dummies
    units = []
    for letter in order:
        if cascode and letter not in by_letter:
            units.append(Unit(letter, "cg", "rep", "cg"))
            continue
        device = by_letter[letter]
        if cascode:
            units.append(Unit(letter, mirror.cascode_gate, mirror.lower_drain(device), device.port))
        else:
            units.append(Unit(letter, mirror.mirror_gate, supply, mirror.lower_drain(device)))
    return dummies + units + dummies


def unique(names):
    return list(dict.fromkeys(names))


@dataclass
class Placed:
    row: mos.Row
    units: list
    pitch: int
    below: list             # band of tracks under the Activ, nearest first
    above: list             # band of tracks over the gate contacts, nearest first
    cascode: bool = False
    drains_up: bool = True
    depth: int = 0          # tracks held below and above, at least the bands'
    height: int = 0
    gate_y: int = 0
    x: int = 0

    def unit_x(self, index):
        return self.x + index * self.pitch

    @property
    def width(self):
        return len(self.units) * self.pitch - UNIT_GAP_NM

    @property
    def left(self):
        return self.x + self.row.bbox[0]

    @property
    def right(self):
        return self.unit_x(len(self.units) - 1) + self.row.bbox[2]


def draw(mirror, tech, cache_dir):
    template = tech.pcell_template(mirror.kind, cache_dir)
    track = tech.grid("mos_track")
    stripe = tech.grid("mos_stripe")
    pitch = track["width"] + track["space"]
    supply = mirror.supply

    # ---- rows and their bands of tracks, a mirror row and its cascode row for each fold
    sizes = [(mirror.unit_nm, mirror.length_nm, False, mirror.grid)]
    if mirror.cascode:
        sizes.append((mirror.cascode_unit_nm, mirror.cascode_length_nm, True, mirror.cascode_grid))
    placed = []
    for fold_row in range(mirror.rows):
        for width, length, cascode, grid in sizes:
            row = mos.harvest_row(tech, template, mos.Row(device=mirror.kind, finger_nm=width, length_nm=length,
                                                          fingers=1))
            units = row_units(mirror, cascode, grid[fold_row])
            # A drain runs up past its gate contact, which a short gate brings within
            # Metal1 spacing of the drain stripe, so such a row takes its drains down.
            pad = tech.vias["gate"]["size"] // 2 + tech.vias["gate"]["enclosure"][1]
            up = abs(row.gate_centre(0) - row.stripes[1]) >= stripe["width"] // 2 + pad + tech.rule("M1.b")
            drains = [unit.drain for unit in units if not unit.dummy]
            below = unique([unit.source for unit in units if not unit.dummy] + ([] if up else drains)
                           + ([supply] if mirror.dummies else []))
            above = unique([unit.gate for unit in units if not unit.dummy] + (drains if up else [])
                           + ([supply] if mirror.dummies else []))
            step = mos.PLACEMENT_STEP
            unit_pitch = -(-(row.activ_width + UNIT_GAP_NM) // step) * step
            placed.append(Placed(row=row, units=units, pitch=unit_pitch, below=below, above=above, cascode=cascode,
                                 drains_up=up))

    # Every row of a kind holds as many tracks as its fullest fold, so the folds
    # stack on one pitch and the array's centroids stay where the orders put them.
    for line in placed:
        alike = [other for other in placed if other.cascode == line.cascode]
        line.depth = max(len(other.below) for other in alike)
        line.height = max(len(other.above) for other in alike)

    # gate rows on the track pitch, each row's lower band above the upper band of the row below
    rows_y = {}
    for number, line in enumerate(placed):
        if number == 0:
            line.gate_y = 0
        else:
            line.gate_y = ceiling + pitch
            while first_below(line, pitch) - (line.depth - 1) * pitch < ceiling + pitch:
                line.gate_y += pitch
        ceiling = line.gate_y + line.height * pitch
        line.row.y = line.gate_y - mos.GATE_ROW_OFFSET - line.row.finger_nm
        inside = line.gate_y - pitch
        if inside < line.row.y:
            raise GonlayError("no routing row falls inside the Activ; the finger is too narrow")
        rows_y[("gate", number)] = line.gate_y
        rows_y[("inside", number)] = inside
        for index, net in enumerate(line.below):
            rows_y[("below", number, net)] = first_below(line, pitch) - index * pitch
        for index, net in enumerate(line.above, start=1):
            rows_y[("above", number, net)] = line.gate_y + index * pitch

    # ---- columns: rows centred on x = 0, jogs on the right, ring outside
    for line in placed:
        line.x = -((line.width // 2) // mos.PLACEMENT_STEP) * mos.PLACEMENT_STEP
    bands = {}
    for key in rows_y:
        if key[0] in ("below", "above"):
            bands.setdefault(key[2], []).append(key)
    jogged = [net for net, keys in bands.items() if len(keys) > 1 and net != supply]
    right = max(line.right for line in placed)
    jog_x = [right + pitch + index * pitch for index in range(len(jogged))]

    low = min(rows_y.values()) - track["width"] // 2
    high = max(rows_y.values()) + track["width"] // 2
    inner = (min(line.left for line in placed), low, max([right] + [x + stripe["width"] // 2 for x in jog_x]), high)
    guard = ring.around(mirror.guard, inner)

    ring_width = tech.grid(guard.track)["width"]
    centres = {guard.left: ring_width, guard.right: ring_width}
    for x in jog_x:
        centres[x] = stripe["width"]
    for line in placed:
        for index in range(len(line.units)):
            x = line.unit_x(index)
            for centre in (*line.row.stripes, line.row.gate_centre(0)):
                centres[x + centre] = stripe["width"]
    columns = sorted(centres.items())
    column_index = {x: index for index, (x, _) in enumerate(columns)}
    if len(set(rows_y.values())) != len(rows_y):
        raise GonlayError("two track rows of the mirror fall on one height")

    design = Design(name=mirror.cell, libname="gonlay")
    wiring, contacts, row_index = cell_grids(design, tech, "mirror", columns, rows_y, stripe, track)

    # ---- units
    spans = {}
    for number, line in enumerate(placed):
        row = line.row
        placement = tech.placement_grid(f"row{number}", mos.PLACEMENT_STEP, pitch, offset_y=row.y)
        source_x, drain_x = row.stripes
        gate_x0, gate_x1 = row.gates[0]
        for index, unit in enumerate(line.units):
            x = line.unit_x(index)
            instance = template.generate(name=f"row{number}_{index}", params=row.params)
            instance.params = {"pcell": row.params}
            design.place(inst=instance, grid=placement,
                         mn=[x // mos.PLACEMENT_STEP, (row.y - row.y % pitch) // pitch])
            if [int(value) for value in instance.xy] != [x, row.y]:
                raise GonlayError(f"unit placed at {instance.xy}, not {(x, row.y)}")

            # gate: poly up to a contact, Metal1 up to the gate's track
            design.append(Rect(xy=[[x + gate_x0, row.activ_top], [x + gate_x1, line.gate_y]],
                               layer=["GatPoly", "drawing"], netname=unit.gate))
            gate_column = column_index[x + row.gate_centre(0)]
            contacts.via((gate_column, row_index[("gate", number)]), unit.gate)
            key = ("above", number, unit.gate)
            wiring.route([(gate_column, row_index[("gate", number)]), (gate_column, row_index[key])], unit.gate,
                         vias=[False, True])
            spans.setdefault(key, []).append(gate_column)

            # source down, drain up unless the gate is short, a dummy's both down
            ends = [(source_x, ("below", number, unit.source)),
                    (drain_x, ("above" if line.drains_up and not unit.dummy else "below", number, unit.drain))]
            for offset, key in ends:
                column = column_index[x + offset]
                wiring.route([(column, row_index[("inside", number)]), (column, row_index[key])], key[2],
                             vias=[False, True])
                spans.setdefault(key, []).append(column)

    # ---- jogs joining a net's tracks in several bands
    for net, x in zip(jogged, jog_x):
        column = column_index[x]
        keys = sorted(bands[net], key=lambda key: rows_y[key])
        wiring.route([(column, row_index[key]) for key in keys], net, vias=[True] * len(keys))
        for key in keys:
            spans[key].append(column)

    # ---- ring, every supply track strapped at both ends
    ring.draw(design, tech, cache_dir, guard, supply)
    last = len(columns) - 1
    for key in bands.get(supply, []):
        spans[key] += [0, last]
        for column in (0, last):
            wiring.via((column, row_index[key]), supply)

    # ---- tracks, one column longer where a single via would leave too little metal
    extents = {}
    for key, found in spans.items():
        start, end = min(found), max(found)
        if start == end:
            end = start + 1 if start + 1 < len(columns) - 1 else start - 1
        extents[key] = sorted((start, end))
        wiring.route([(column, row_index[key]) for column in extents[key]], key[2])

    # ---- pins, on the outer band of a cascoded mirror
    for net in mirror.ports:
        keys = sorted(bands[net], key=lambda key: rows_y[key])
        key = keys[0] if net in (supply, "rep") or net.startswith("mid") else keys[-1]
        start, end = extents[key]
        wiring.pin(net, (start, row_index[key]), (end, row_index[key]))

    return layout_export.export(design, tech), design, guard, placed


def first_below(line, pitch):
    bottom = line.gate_y - mos.GATE_ROW_OFFSET - line.row.finger_nm
    return ((bottom - pitch // 2) // pitch) * pitch


def summarise(mirror, guard):
    rows = {"mirror": mirror.order}
    if mirror.cascode:
        rows["cascode"] = mirror.cascode_order
    ends = DUMMY * mirror.dummies
    summary = {
        "cell": mirror.cell,
        "ports": mirror.ports,
        "type": mirror.kind,
        "role": mirror.role,
        "model": mirror.model,
        "devices": {device.name: {"letter": device.letter, "port": device.port, "units": device.units,
                                  "cascode_units": device.cascode_units, "sizing": device.sized_as}
                    for device in mirror.devices},
        "ratio": ":".join(str(device.units) for device in mirror.devices),
        "dummies_per_end": mirror.dummies,
        "rows": {name: ends + order + ends for name, order in rows.items()},
        "centroid_unit": {name: centroids(order, sorted(set(order))) for name, order in rows.items()},
        "unit_w_um": mirror.unit_nm / 1000,
        "l_um": mirror.length_nm / 1000,
        "cascode": mirror.cascode,
        "cascode_gate": mirror.gate if mirror.cascode else None,
        "cascode_w_um": mirror.cascode_unit_nm / 1000 if mirror.cascode else None,
        "cascode_l_um": mirror.cascode_length_nm / 1000 if mirror.cascode else None,
        "replica_units": mirror.replica,
        "cascode_gate_v": mirror.cascode_volts,
        "guard": mirror.guard,
        "ring_um": [value / 1000 for value in (guard.left, guard.bottom, guard.right, guard.top)],
        "sizing": mirror.source,
    }
    if mirror.rows == 1:
        return summary

    # ---- folded arrays, bottom row first, centroids as (row, unit) without the dummies
    grids = {"mirror": mirror.grid}
    if mirror.cascode:
        grids["cascode"] = mirror.cascode_grid
    del summary["centroid_unit"]
    summary["fold_rows"] = mirror.rows
    summary["rows"] = {name: [ends + line + ends for line in grid] for name, grid in grids.items()}
    summary["centroid_cell"] = {name: {letter: list(centroid(grid, letter)) for letter in sorted(set("".join(grid)))}
                                for name, grid in grids.items()}
    return summary


def build(mirror, tech, output, cache_dir):
    program, _, guard, _ = draw(mirror, tech, cache_dir)
    return output_files.write_cell(program, output, netlist(mirror), summarise(mirror, guard))
