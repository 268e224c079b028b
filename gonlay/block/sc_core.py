# ----------------------------------------------------------------------------
# sc_core.py  capacitor array and switches of the integrator
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import design as design_file
from .. import layout as layout_export
from ..errors import GonlayError
from ..prim import capcc, mos, sizing, tgate
from ..prim import output as output_files
from ..prim.wiring import Wiring
from ..size.switches import POSITIONS, Position
from .common import Columns, block_schematic, interval

CELL = "sc_core"
PORTS = ["vdd", "vss", "vcm", "vin", "vg", "vo", "p1", "p1b", "p2", "p2b", "rst", "rstb"]
PHASES = ["p1", "p1b", "p2", "p2b", "rst", "rstb"]
WATCHED = ["vg", "c1_top"]            # nets that no phase line may cross unshielded
SHIELD = "vss"
SHIELD_TRACK = "vss_shield"          # a second vss track, between vo and the nets of C2's feedback side
SUPPLIES = ("vdd", "vss")
CAP_NETS = {"c1_top": "c1_top", "c1_bottom": "c1_bottom", "c2_top": "vg", "c2_bottom": "vo", "vss": "vss"}

# During reset p1 and p2 are low, and C1's top plate would float at whatever
# leakage gives it. The array couples that plate to vg (C2's top plate) by
# about 18 fF, so the first phase 1 after reset, taking it to vcm, moved vout
# by up to 1.8 % of a step. s3r, a second gate of the reset gate's size on rst,
# holds the plate at vcm during reset. The sizing has no position for it.
HELD = (Position("s3r", "C1 top and vcm", "rst", "vg", "vcm", "c1_top"),)
SIZED_AS = {"s3r": "reset"}

# The OTA will sit at the right, facing C1's and C2's top-plate trunks.
OTA_EDGE = "right"
PORT_EDGES = {net: OTA_EDGE if net in ("vg", "vo") else "left" for net in PORTS}

# Signal tracks are counted upward from the switch row and phase tracks
# downward from it, so that no phase line runs between the switches and the
# array. Any capacitance from vo to vg or c1_top adds to C2 and lowers the
# gain C1/C2 (1 fF is 0.1 %), so vo runs low, vg and c1_top run at the top,
# and the vss shield track lies between them.
FLOORPLAN = {
    "signal_tracks": ["vss", "vdd", "vin", "vcm", "vo", "c1_bottom", SHIELD_TRACK, "vg", "c1_top"],
    "phase_tracks":  ["p1", "p1b", "p2", "p2b", "rst", "rstb"],
    "left":          ["s1", "s2"],
    "right":         ["s3", "s3r", "s4", "reset"],
}

LEAF_GAP_NM = 2000            # outline to outline, rings and NWell margins included
CHANNEL_GAP_NM = 1500         # a channel's outer tracks to the leaves beside it
EDGE_GAP_NM = 1000            # outermost leaf to the block's side edges
PORT_LENGTH_NM = 2000
PAD_LENGTH_NM = 500           # Metal2 and Metal3 pads of a via stack, long enough for the least area
TOP_ACCESS_NM = 1500          # TopVia1 above a top-plate trunk's end, clear of its TopVia2
PLACEMENT_STEP = mos.PLACEMENT_STEP

STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


@dataclass
class Drop:
    net: str
    leaf: str
    x: int
    y: int                    # the pin's track or the trunk's access
    target: int               # the channel track it joins
    layer: str                # the pin's layer
    track: str = ""           # that track's name


@dataclass
class Leaf:
    name: str                 # cell name, for example tgate_vg
    role: str                 # instance name, for example s4
    nets: dict                # leaf port -> block net
    program: dict = field(default_factory=dict)
    design: object = None
    outline: tuple = ()       # leaf coordinates, rings and NWell included
    text: str = ""
    mirror: bool = False      # mirrored about the x axis, clock tracks at the bottom
    x: int = 0
    y: int = 0
    mn: tuple = ()

    @property
    def ports(self):
        return list(self.nets)

    def point(self, x, y):
        return self.x + x, self.y + (-y if self.mirror else y)

    def transform(self, box):
        x0, y0, x1, y1 = box
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def box(self):
        return self.transform(self.outline)


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def read_floorplan(path):
    if path is None:
        return {key: list(value) for key, value in FLOORPLAN.items()}
    path = Path(path)
    data = design_file.load(path, what="floorplan file")
    if set(data) != set(FLOORPLAN):
        raise GonlayError(f"floorplan file {path} must hold exactly the keys {', '.join(FLOORPLAN)}")
    for key, value in data.items():
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise GonlayError(f"floorplan file {path}: {key} must be a list of names")
    tracks = data["signal_tracks"] + data["phase_tracks"]
    wanted = FLOORPLAN["signal_tracks"] + FLOORPLAN["phase_tracks"]
    if sorted(tracks) != sorted(wanted):
        raise GonlayError(f"floorplan file {path}: the tracks must name each of {', '.join(sorted(wanted))} once")
    if sorted(data["left"] + data["right"]) != sorted(FLOORPLAN["left"] + FLOORPLAN["right"]):
        raise GonlayError(f"floorplan file {path}: left and right must name each switch position once")
    return data


def capacitor_counts(data, design, design_path):
    """Units of C1 and C2 as the design draws them, and the C2 units that the sizing's ratio asks for."""
    cs = sizing.number(data, "inputs", "cs")
    ci = sizing.number(data, "inputs", "ci")
    c1_f = design_file.number(design, "capacitors", "c1_f", source=design_path)
    if not math.isclose(cs, c1_f, rel_tol=1e-6):
        raise GonlayError(f"the sizing's cs of {cs * 1e12:g} pF differs from the design's c1_f of "
                          f"{c1_f * 1e12:g} pF in {design_path}")
    c1_units = design_file.number(design, "capacitors", "c1_units", source=design_path)
    if c1_units != int(c1_units) or c1_units < 1:
        raise GonlayError(f"{design_path}: capacitors.c1_units must be a whole number, not {c1_units:g}")
    c1_units = int(c1_units)
    sized = c1_units * ci / cs
    if abs(sized - round(sized)) > 1e-6 or round(sized) < 1:
        raise GonlayError(f"C1:C2 = 1:{ci / cs:.6g} from the sizing's cs and ci needs {sized:.6g} units of C2 "
                          f"beside C1's {c1_units}; the array draws whole units only")
    c2_units = design_file.number(design, "capacitors", "c2_units", source=design_path)
    if c2_units != int(c2_units) or c2_units < 1:
        raise GonlayError(f"{design_path}: capacitors.c2_units must be a whole number, not {c2_units:g}")
    return c1_units, int(c2_units), c1_f, int(round(sized))


def check_positions(data, sizing_path):
    """Each switch position of the switches section, joined as the integrator needs."""
    for position in POSITIONS:
        entry = sizing.value(data, "switches", "positions", position.name)
        drawn = sizing.value(data, "devices", "switches", position.name)
        found = tuple(entry.get(key) for key in ("a", "b", "phase"))
        if found != (position.a, position.b, position.phase):
            raise GonlayError(f"{sizing_path}: switches.positions.{position.name} joins {found[0]} and {found[1]} "
                              f"on {found[2]}, not {position.a} and {position.b} on {position.phase}")
        if entry.get("cell") != drawn.get("cell"):
            raise GonlayError(f"{sizing_path}: switch {position.name} is cell {entry.get('cell')} in the switches "
                              f"section and {drawn.get('cell')} in the devices section")
        dummies = drawn.get("dummies")
        kinds = [kind for kind, key in (("nmos", "wn_um"), ("pmos", "wp_um")) if float(drawn.get(key) or 0) > 0]
        if not isinstance(dummies, dict) or any(
                not isinstance(dummies.get(kind), dict) or dummies[kind].get("count") != 2 for kind in kinds):
            raise GonlayError(f"{sizing_path}: devices.switches.{position.name} gives no two half-width dummies "
                              f"per device, which sc_core draws")


# ----------------------------------------------------------------------------
# leaves
# ----------------------------------------------------------------------------
def extent(program, boxes=()):
    found = [rect["box"] for rect in program.get("rects", [])] + list(boxes)
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


def plan_leaves(sizing_path, design_path, tech, cache_dir, command):
    data = sizing.load(sizing_path)
    design = design_file.load(design_path)
    check_positions(data, sizing_path)
    c1_units, c2_units, c1_f, sized = capacitor_counts(data, design, design_path)
    if not design.get("capacitors", {}).get("dummy_ring", False):
        raise GonlayError(f"{design_path}: sc_core draws C1 and C2 inside their dummy ring, and "
                          f"capacitors.dummy_ring is not true")
    gap = int(design_file.number(design, "capacitors", "unit_gap_nm", source=design_path))

    # ---- capacitor array
    ratio = Fraction(c1_units, c2_units)
    array = capcc.plan(f"{ratio.numerator}:{ratio.denominator}", c1_units, c1_f, True, unit_gap_nm=gap,
                       cell="cap_cc", command=command)
    leaves = [Leaf("cap_cc", "cap", {port: CAP_NETS[port] for port in array.ports})]
    leaves[0].program, leaves[0].design, _ = capcc.draw(array, tech, cache_dir)
    template = tech.pcell_template("cmim", cache_dir)
    side = f"{array.side_nm / 1000:g}u"
    unit = template.harvested({"w": side, "l": side})["bbox"]
    units = [(placed["x"] + unit[0], placed["y"] + unit[1], placed["x"] + unit[2], placed["y"] + unit[3])
             for placed in array.placements]
    leaves[0].outline = extent(leaves[0].program, units)
    leaves[0].text = capcc.netlist(array)
    array.sized_c2_units = sized

    # ---- switches, one cell per distinct size
    drawn = {}
    for position in POSITIONS + HELD:
        sized_as = SIZED_AS.get(position.name, position.name)
        cell = sizing.value(data, "devices", "switches", sized_as, "cell")
        if cell not in drawn:
            gate = tgate.plan(sizing_path, position=sized_as, half_dummies=True, command=command)
            program, gate_design, guards = tgate.draw(gate, tech, cache_dir)
            outline = extent(program, [guard.extent for guard in guards.values()])
            drawn[cell] = (gate, program, gate_design, outline)
        gate = drawn[cell][0]
        if sized_as not in gate.positions:
            raise GonlayError(f"switch {position.name} is cell {cell} in {sizing_path}, as is {gate.position}, "
                              f"but their sizes differ")
        nets = {"a": position.a, "b": position.b, "clk": position.phase, "clkb": position.phase + "b",
                "vdd": "vdd", "vss": "vss"}
        leaf = Leaf(cell, position.name, {port: nets[port] for port in tgate.PORTS}, mirror=True)
        _, leaf.program, leaf.design, leaf.outline = drawn[cell]
        leaf.text = tgate.netlist(gate)
        leaves.append(leaf)
    return leaves, array, data


# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
def pins(leaf):
    """Pins of a leaf in block coordinates, by port, with their layers."""
    found = {}
    for pin in leaf.design.pins.values():
        (x0, y0), (x1, y1) = pin.xy.tolist()
        box = leaf.transform((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        found[pin.netname] = (pin.layer[0], box)
    missing = [port for port in leaf.ports if port not in found]
    if missing:
        raise GonlayError(f"{leaf.name} has no pin for its ports {', '.join(missing)}")
    return found


def _snap(value, step=PLACEMENT_STEP):
    return (value // step) * step


def track_net(name):
    return SHIELD if name == SHIELD_TRACK else name


def track_widths(tech, names):
    track, rail = tech.grid("block_track"), tech.grid("block_rail")
    return {name: (rail["width"], rail["space"]) if name in SUPPLIES else (track["width"], track["space"])
            for name in names}


def stack_tracks(nets, widths, start, direction):
    """Track centres from start outward (direction +1 up, -1 down), and the far edge."""
    centres = {}
    edge = start
    previous_space = 0
    for net in nets:
        width, space = widths[net]
        gap = max(space, previous_space) if centres else 0
        centre = edge + direction * (gap + width // 2)
        centres[net] = centre
        edge = centre + direction * (width - width // 2)
        previous_space = space
    return centres, edge


def place(leaves, floorplan, tech):
    """Switch row mirrored with its clock tracks down, channels either side, the array on top."""
    grid = tech.placement_grid(CELL, PLACEMENT_STEP, PLACEMENT_STEP)
    by_role = {leaf.role: leaf for leaf in leaves}
    cap = by_role["cap"]
    switches = [by_role[role] for role in floorplan["left"] + floorplan["right"]]

    # ---- switch row, bottoms on y = 0
    def put(leaf, x, y):
        leaf.mn = tuple(int(value) for value in grid.mn([_snap(x), _snap(y)]))
        leaf.x, leaf.y = (int(value) for value in grid[leaf.mn])

    cap_box = cap.outline
    x = cap_box[0]
    for role in floorplan["left"]:
        leaf = by_role[role]
        put(leaf, x - leaf.outline[0] + PLACEMENT_STEP - 1, leaf.outline[3] + PLACEMENT_STEP - 1)
        x = leaf.box()[2] + LEAF_GAP_NM
    left_end = x - LEAF_GAP_NM
    x = cap_box[2]
    for role in reversed(floorplan["right"]):
        leaf = by_role[role]
        put(leaf, x - leaf.outline[2], leaf.outline[3] + PLACEMENT_STEP - 1)
        x = leaf.box()[0] - LEAF_GAP_NM
    if x < left_end:
        raise GonlayError("the switches do not fit in one row under the capacitor array")
    row_bottom = min(leaf.box()[1] for leaf in switches)
    row_top = max(leaf.box()[3] for leaf in switches)

    # ---- channels and the array above
    widths = track_widths(tech, floorplan["signal_tracks"] + floorplan["phase_tracks"])
    rows, top = stack_tracks(floorplan["signal_tracks"], widths, row_top + CHANNEL_GAP_NM, 1)
    phase_rows, bottom = stack_tracks(floorplan["phase_tracks"], widths, row_bottom - CHANNEL_GAP_NM, -1)
    rows.update(phase_rows)
    put(cap, 0, top + CHANNEL_GAP_NM - cap_box[1] + PLACEMENT_STEP - 1)
    return rows, widths, (bottom, row_bottom, row_top, top)


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------
def access(layer, box):
    """Where a drop leaves a capacitor trunk or strap: its lower end, on its centre line."""
    x = (box[0] + box[2]) // 2
    if layer == "TopMetal1":
        return x, box[1] + TOP_ACCESS_NM
    return x, box[1]


def target_track(leaf, net, rows):
    """The track a leaf pin's drop joins, which is its net's own but for one case.

    A switch that joins vo to vg or c1_top (the reset switch) takes its vss
    drop on up to the shield track, so that a vss column stands between its
    vo and vg drops over their whole run.
    """
    nets = set(leaf.nets.values())
    if net == SHIELD and SHIELD_TRACK in rows and leaf.role != "cap" and "vo" in nets and nets & set(WATCHED):
        return SHIELD_TRACK
    return net


def route_drops(leaves, rows, pitch, pad):
    """One Metal4 drop per leaf pin, from the pin to its net's track.

    The array's drops leave its trunks and strap on their centre lines. The
    switches' drops follow, the narrowest pins choosing their columns first.
    """
    columns = Columns(pitch)
    drops = []
    jobs = []
    for leaf in leaves:
        placed = pins(leaf)
        for port, net in leaf.nets.items():
            layer, box = placed[port]
            track = target_track(leaf, net, rows)
            if leaf.role == "cap":
                x, y = access(layer, box)
                span = interval(y, rows[track], pad)
                if not columns.free(x, *span):
                    raise GonlayError(f"the drop of {net} from the capacitor array meets another at x = {x} nm")
                columns.take(x, *span, net)
                drops.append(Drop(net, leaf.role, x, y, rows[track], layer, track))
            else:
                jobs.append((box[2] - box[0], leaf.role, port, net, layer, box, track))

    for _, role, port, net, layer, box, track in sorted(jobs, key=lambda job: job[:3]):
        y = (box[1] + box[3]) // 2
        span = interval(y, rows[track], pad)
        for x in columns.candidates((box[0], box[2]), (box[0] + box[2]) // 2):
            if columns.free(x, *span):
                columns.take(x, *span, net)
                drops.append(Drop(net, role, x, y, rows[track], layer, track))
                break
        else:
            raise GonlayError(f"no free Metal4 column reaches {net} at {role}.{port}")
    return drops


def draw(leaves, floorplan, tech):
    track = tech.grid("block_track")
    drop = tech.grid("block_drop")
    pitch = drop["width"] + drop["space"]
    rows, widths, bands = place(leaves, floorplan, tech)
    pad = max(tech.via_pad("via3")[0], PAD_LENGTH_NM // 2)
    drops = route_drops(leaves, rows, pitch, pad)

    # ---- side edges and the port columns beside them
    boxes = [leaf.box() for leaf in leaves]
    left = _snap(min(box[0] for box in boxes) - EDGE_GAP_NM)
    right = _snap(max(box[2] for box in boxes) + EDGE_GAP_NM + PLACEMENT_STEP - 1)
    edges = {"left": (left, left + PORT_LENGTH_NM), "right": (right, right - PORT_LENGTH_NM)}

    # ---- grids over every drop column, pin or access height and track
    xs = sorted({found.x for found in drops} | {x for pair in edges.values() for x in pair})
    heights = {rows[name]: widths[name][0] for name in rows}
    for found in drops:
        heights.setdefault(found.y, track["width"])
    columns = [(x, drop["width"]) for x in xs]
    grid_rows = sorted(heights.items())
    column_index = {x: index for index, x in enumerate(xs)}
    row_index = {y: index for index, (y, _) in enumerate(grid_rows)}
    design = Design(name=CELL, libname="gonlay")

    def grid(name, via, vertical, horizontal):
        return Wiring(design, tech.routing_grid(name, columns, grid_rows, via, vertical, horizontal))

    upper = grid("block_m34", "via3", drop["layer"], track["layer"])
    lower = grid("block_m23", "via2", track["layer"], "Metal2")
    first = grid("block_m12", "via1", "Metal2", "Metal1")
    fifth = grid("block_m45", "via4", "Metal5", drop["layer"])
    top_via = grid("block_m5t1", "topvia1", "TopMetal1", "Metal5")

    def pad_rect(layer, x, y, net):
        design.append(Rect(xy=[[x - track["width"] // 2, y - PAD_LENGTH_NM // 2],
                               [x + track["width"] // 2, y + PAD_LENGTH_NM // 2]], layer=[layer, "drawing"],
                           netname=net))

    # ---- drops: via stack at the pin, Metal4 to the track
    spans = {}
    for found in drops:
        point = (column_index[found.x], row_index[found.y])
        if found.layer == "Metal1":
            first.via(point, found.net)
            pad_rect("Metal2", found.x, found.y, found.net)
        if found.layer in ("Metal1", "Metal2"):
            lower.via(point, found.net)
            pad_rect("Metal3", found.x, found.y, found.net)
        if found.layer == "TopMetal1":
            top_via.via(point, found.net)
        if found.layer in ("TopMetal1", "Metal5"):
            fifth.via(point, found.net)
        if found.layer not in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1"):
            raise GonlayError(f"the pin of {found.net} in {found.leaf} is on {found.layer}, which sc_core "
                              f"does not reach")
        if found.layer in ("Metal1", "Metal2", "Metal3"):
            upper.via(point, found.net)
        upper.route([point, (point[0], row_index[found.target])], found.net, vias=[False, True],
                    direction="vertical")
        spans.setdefault(found.track, []).append(point[0])

        # a drop that passes a track of its own net is joined to it there
        low, high = sorted((found.y, found.target))
        for name, y in rows.items():
            if track_net(name) == found.net and name != found.track and low < y < high:
                upper.via((point[0], row_index[y]), found.net)
                spans.setdefault(name, []).append(point[0])

    # ---- tracks, ports running out to their edge
    ports = {}
    for name, y in sorted(rows.items(), key=lambda item: item[1]):
        net = track_net(name)
        found = list(spans.get(name, []))
        if not found:
            raise GonlayError(f"track {name} has no drop")
        if name == SHIELD_TRACK:
            # the shield runs from the left edge's port column out to the right edge, beside vo's port
            found += [column_index[edges["left"][1]], column_index[edges["right"][0]]]
        if name in PORTS:
            outer, inner = edges[PORT_EDGES[net]]
            found += [column_index[outer], column_index[inner]]
        start, end = min(found), max(found)
        if start == end:
            end = start + 1
        upper.route([(start, row_index[y]), (end, row_index[y])], net, direction="horizontal")
        if name in PORTS:
            outer, inner = edges[PORT_EDGES[net]]
            ends = sorted((column_index[outer], column_index[inner]))
            made = upper.pin(net, (ends[0], row_index[y]), (ends[1], row_index[y]), direction="horizontal")
            (x0, y0), (x1, y1) = made.xy.tolist()
            ports[net] = {"edge": PORT_EDGES[net], "layer": track["layer"],
                          "box_um": [value / 1000 for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]}

    program = layout_export.export(design, tech)
    program["cells"] = []
    program["instances"] = []
    for leaf in leaves:
        if leaf.name not in [part["cell"] for part in program["cells"]]:
            part = dict(leaf.program)
            part["cell"] = leaf.name
            program["cells"].append(part)
        program["instances"].append({"cell": leaf.name, "x": leaf.x, "y": leaf.y, "rotation": 0,
                                     "mirror": leaf.mirror})
    outline = extent(program, boxes)
    outline = (min(outline[0], left), outline[1], max(outline[2], right), outline[3])
    return program, design, drops, outline, ports, bands


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def _rect_box(rect, offset=(0, 0)):
    (x0, y0), (x1, y1) = rect.xy.tolist()
    x0, x1 = sorted((x0 + offset[0], x1 + offset[0]))
    y0, y1 = sorted((y0 + offset[1], y1 + offset[1]))
    ex, ey = int(rect.hextension or 0), int(rect.vextension or 0)
    return (int(x0 - ex), int(y0 - ey), int(x1 + ex), int(y1 + ey))


def net_shapes(design):
    """(net, layer, box) of every named shape of a laygo2 design, vias' pads included."""
    shapes = []
    for rect in design.rects.values():
        if rect.netname and rect.layer[0] in STACK:
            shapes.append((rect.netname, rect.layer[0], _rect_box(rect)))
    for virtual in design.virtual_instances.values():
        offset = [int(value) for value in virtual.xy]
        for element in virtual.native_elements.values():
            if isinstance(element, Rect) and element.netname and element.layer[0] in STACK:
                shapes.append((element.netname, element.layer[0], _rect_box(element, offset)))
    return shapes


def block_shapes(design, leaves):
    """Named shapes of the block wiring and of every leaf, on the block's nets."""
    shapes = net_shapes(design)
    for leaf in leaves:
        for net, layer, box in net_shapes(leaf.design):
            shapes.append((leaf.nets.get(net, f"{leaf.role}/{net}"), layer, leaf.transform(box)))
    return shapes


def crossings(shapes, phases=PHASES, watched=WATCHED, shield=SHIELD):
    """Every overlap of a phase net with a watched net on another layer, and its vss shield.

    A crossing is shielded when one vss layer strictly between the two covers
    the whole overlap.
    """
    regions = {}
    for net, layer, box in shapes:
        regions.setdefault((net, layer), kdb.Region()).insert(kdb.Box(*box))
    for region in regions.values():
        region.merge()
    found = []
    for phase in phases:
        for target in watched:
            for phase_layer in STACK:
                for target_layer in STACK:
                    if phase_layer == target_layer:
                        continue
                    overlap = regions.get((phase, phase_layer), kdb.Region()) & \
                        regions.get((target, target_layer), kdb.Region())
                    for polygon in overlap.merged().each():
                        low, high = sorted((STACK.index(phase_layer), STACK.index(target_layer)))
                        cover = None
                        for layer in STACK[low + 1:high]:
                            if (kdb.Region(polygon) - regions.get((shield, layer), kdb.Region())).is_empty():
                                cover = layer
                                break
                        box = polygon.bbox()
                        found.append({
                            "phase": phase, "net": target, "phase_layer": phase_layer, "net_layer": target_layer,
                            "box_um": [value / 1000 for value in (box.left, box.bottom, box.right, box.top)],
                            "shield": {"net": shield, "layer": cover} if cover else None,
                        })
    return sorted(found, key=lambda item: (item["phase"], item["net"], item["box_um"]))


# ----------------------------------------------------------------------------
# views
# ----------------------------------------------------------------------------
def schematic(leaves, command):
    return block_schematic(CELL, PORTS, leaves, command or "gonlay block sc_core",
                           "gonlay's generators capcc and tgate, its units, devices and dummies "
                           "repeated below")


def summarise(leaves, array, data, outline, drops, ports, bands, found, floorplan, sizing_path, design_path,
              floorplan_path):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    switches = sizing.value(data, "devices", "switches")
    return {
        "cell": CELL,
        "ports": PORTS,
        "port_edges": ports,
        "ota_edge": OTA_EDGE,
        "phase_edge": PORT_EDGES["p1"],
        "sizing": str(sizing_path),
        "design": str(design_path),
        "floorplan": str(floorplan_path) if floorplan_path else "built in",
        "tracks": floorplan,
        "outline_um": [value / 1000 for value in outline],
        "width_um": width / 1000,
        "height_um": height / 1000,
        "area_um2": round(width * height / 1e6, 3),
        "aspect": round(max(width, height) / min(width, height), 3),
        "bands_um": dict(zip(["phase_channel", "switch_row", "signal_channel"],
                             [[bands[0] / 1000, bands[1] / 1000], [bands[1] / 1000, bands[2] / 1000],
                              [bands[2] / 1000, bands[3] / 1000]])),
        "capacitors": {"cell": array.cell, "c1_units": array.counts[0], "c2_units": array.counts[1],
                       "c2_units_sized": array.sized_c2_units,
                       "dummies": sum(row.count("D") for row in array.grid), "unit_side_um": array.side_nm / 1000,
                       "pattern": ["".join(row) for row in array.grid]},
        "switches": {position.name: {key: switches[SIZED_AS.get(position.name, position.name)][key]
                                     for key in ("cell", "wn_um", "wp_um", "l_um")}
                     for position in POSITIONS + HELD},
        "leaves": {leaf.role: {"cell": leaf.name, "x_um": leaf.x / 1000, "y_um": leaf.y / 1000, "mn": list(leaf.mn),
                               "mirror": leaf.mirror, "box_um": [value / 1000 for value in leaf.box()],
                               "nets": leaf.nets}
                   for leaf in leaves},
        "drops": [{"net": item.net, "leaf": item.leaf, "x_um": item.x / 1000} for item in drops],
        "crossings": found,
        "crossings_of": {"phases": PHASES, "nets": WATCHED, "shield": SHIELD,
                         "shapes": "the block wiring and the leaves' own wiring; the kit's PCells are not looked into"},
        "unshielded": sum(1 for item in found if item["shield"] is None),
    }


def build(sizing_path, design_path, output, tech, cache_dir, command="", floorplan_path=None):
    floorplan = read_floorplan(floorplan_path)
    leaves, array, data = plan_leaves(sizing_path, design_path, tech, cache_dir, command)
    program, design, drops, outline, ports, bands = draw(leaves, floorplan, tech)
    found = crossings(block_shapes(design, leaves))
    summary = summarise(leaves, array, data, outline, drops, ports, bands, found, floorplan, sizing_path,
                        design_path, floorplan_path)
    gds = output_files.write_cell(program, output, schematic(leaves, command), summary)
    return gds, summary
