# ----------------------------------------------------------------------------
# integrator.py  ota_fc and sc_core joined at the top level
# ----------------------------------------------------------------------------
import hashlib
import json
import math
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
from laygo2.object.database import Design

from .. import __version__
from .. import design as design_file
from .. import layout as layout_export
from ..errors import GonlayError
from ..prim import output as output_files
from ..prim import sizing
from ..prim.wiring import Wiring
from . import netlist as sized_netlist
from . import ota_fc, sc_core

CELL = "integrator"
PORTS = ["vdd", "vss", "ibias", "vcm", "vin", "vout", "p1", "p1b", "p2", "p2b", "rst", "rstb"]
PHASES = sc_core.PHASES

# make's lines for the two blocks. Both blocks are drawn here with these options
# and their schematics carry this text in their headers, so a change of either
# line in the Makefile must be made here too.
OTA_COMMAND  = "gonlay block ota_fc --from build/ota_fc.spice"
CORE_COMMAND = "gonlay block sc_core"

# block port -> integrator net
OTA_NETS  = {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "inp": "vcm", "inn": "vg", "out": "vout"}
CORE_NETS = {port: "vout" if port == "vo" else port for port in sc_core.PORTS}

# the design that a sizing file was made for: (sizing key, design key)
IDENTITY = [
    (("inputs", "cs"), ("capacitors", "c1_f")),
    (("inputs", "ci"), ("capacitors", "c2_f")),
    (("inputs", "fc"), ("clock_hz",)),
    (("currents_a", "ibias"), ("ota", "ibias_a")),
]

LEFT_PORTS     = ["vcm", "vin"] + PHASES     # labelled over sc_core's own ports
GAP_COLUMNS    = ["vcm", "vout"]             # Metal4 columns between the blocks, from the core outward
SIDE_COLUMNS   = ["vss", "vcm", "vdd"]       # Metal4 columns left of the core, from the core outward
PORT_LENGTH_NM = 2000
PLACEMENT_STEP = 10


@dataclass
class Block:
    cell: str
    program: dict
    schematic: str
    pins: dict                # port -> (metal, box) in block coordinates
    extent: tuple             # every shape and leaf outline
    leaves: list
    nets: dict                # port -> integrator net
    x: int = 0
    y: int = 0
    mirror: bool = False      # mirrored about the x axis before the shift
    mn: tuple = ()
    extra: dict = field(default_factory=dict)

    def at(self, box):
        if self.mirror:
            return (box[0] + self.x, self.y - box[3], box[2] + self.x, self.y - box[1])
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)

    def pin(self, port):
        return self.at(self.pins[port][1])


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def block_arguments(command):
    """The options of one of make's block lines, read by gonlay's own parser."""
    from ..cli import parser

    return parser().parse_args(shlex.split(command)[1:])


def require_files(args):
    needed = [
        (args.ota_from, "the OTA's sized netlist", "`gonlay size integrator` (make build) writes it"),
        (args.ota_schematic, "ota_fc's committed schematic", "commit build/block/ota_fc.spice after `make build`"),
        (args.core_schematic, "sc_core's committed schematic", "commit build/block/sc_core.spice after `make build`"),
        (args.ota_layout, "ota_fc's built layout", "`make build` draws it"),
        (args.core_layout, "sc_core's built layout", "`make build` draws it"),
    ]
    for path, what, mend in needed:
        if not Path(path).is_file():
            raise GonlayError(f"{what} {path} not found; {mend}")


def check_design(data, design, sizing_path, design_path):
    """The sizing file must be made for this design: same capacitors, clock, bias and OTA roles."""
    for sized_keys, design_keys in IDENTITY:
        sized = sizing.number(data, *sized_keys)
        drawn = design_file.number(design, *design_keys, source=str(design_path))
        if not math.isclose(sized, drawn, rel_tol=1e-9):
            raise GonlayError(f"sizing file {sizing_path} was made for another design: its "
                              f"{'.'.join(sized_keys)} is {sized:g} and {design_path} gives "
                              f"{'.'.join(design_keys)} = {drawn:g}; rerun `gonlay size integrator`")
    devices = sizing.value(data, "devices")
    missing = [role for role in ota_fc.ROLES if role not in devices]
    if missing:
        raise GonlayError(f"sizing file {sizing_path} was made for another design: its devices section has no "
                          f"role {', '.join(missing)} of ota_fc; rerun `gonlay size integrator`")


def check_ota_ports(source):
    subcircuit = sized_netlist.read(source, ota_fc.CELL)
    missing = [port for port in ota_fc.PORTS if port not in subcircuit.ports]
    if missing:
        joins = ", ".join(f"{port} (the integrator's {OTA_NETS[port]})" for port in missing)
        raise GonlayError(f"{source}: .subckt {ota_fc.CELL} has no port {joins}")


def same_text(committed, drawn, cell):
    text = Path(committed).read_text()
    if text == drawn:
        return
    lines, others = text.splitlines(), drawn.splitlines()
    line = next((number for number, (a, b) in enumerate(zip(lines, others), start=1) if a != b),
                min(len(lines), len(others)) + 1)
    raise GonlayError(f"{committed} differs from the {cell} schematic drawn here, first at line {line}; "
                      f"`make build` and committing build/block/{cell}.spice as {committed} mend it")


# ----------------------------------------------------------------------------
# blocks
# ----------------------------------------------------------------------------
def extent(program, boxes=()):
    found = [rect["box"] for rect in program.get("rects", [])] + [list(box) for box in boxes]
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


def labelled_pins(program, tech):
    """Each label of a block's top cell with the pin shape under it, by net."""
    metals = {tuple(spec["text"]): name for name, spec in tech.layers.items() if "text" in spec and "pin" in spec}
    found = {}
    for label in program.get("labels", []):
        metal = metals.get(tuple(label["layer"]))
        if metal is None:
            continue
        pin_layer = list(tech.gds_layer(metal, "pin"))
        for rect in program.get("rects", []):
            x0, y0, x1, y1 = rect["box"]
            if rect["layer"] == pin_layer and x0 <= label["x"] <= x1 and y0 <= label["y"] <= y1:
                found.setdefault(label["text"], []).append((metal, tuple(rect["box"])))
    return found


def one_pin(found, cell, port):
    if port not in found:
        raise GonlayError(f"{cell} has no labelled pin {port}")
    if len(found[port]) != 1:
        raise GonlayError(f"{cell} has {len(found[port])} pins labelled {port}, not one")
    return found[port][0]


def draw_ota(args, tech):
    options = block_arguments(OTA_COMMAND)
    leaves, rows, rows_from = ota_fc.plan(args.ota_from, args.sizing, tech, args.cache, OTA_COMMAND,
                                          rows=options.rows, design_path=args.design)
    program, _, outline, _ = ota_fc.draw(leaves, tech)
    found = labelled_pins(program, tech)
    pins = {port: one_pin(found, ota_fc.CELL, port) for port in ota_fc.PORTS}
    check_ota_pins(pins, [leaf.box() for leaf in leaves])
    block = Block(ota_fc.CELL, program, ota_fc.schematic(leaves, OTA_COMMAND), pins,
                  extent(program, [leaf.box() for leaf in leaves]), leaves, OTA_NETS)
    block.extra = {"outline": outline, "bias_rows": {"rows": rows, "from": rows_from}}
    return block


def check_ota_pins(pins, boxes):
    """Every pin on Metal3, vdd and vss on rails above and below every leaf."""
    for port, (metal, _) in pins.items():
        if metal != "Metal3":
            raise GonlayError(f"ota_fc's pin {port} is on {metal}, not on a Metal3 track")
    if pins["vdd"][1][1] < max(box[3] for box in boxes) or pins["vss"][1][3] > min(box[1] for box in boxes):
        raise GonlayError("ota_fc's vdd and vss pins are not rails above and below its leaves")


def draw_core(args, tech):
    options = block_arguments(CORE_COMMAND)
    floorplan = sc_core.read_floorplan(options.floorplan)
    leaves, _, _ = sc_core.plan_leaves(args.sizing, args.design, tech, args.cache, CORE_COMMAND)
    program, design, _, _, ports, _ = sc_core.draw(leaves, floorplan, tech)
    found = labelled_pins(program, tech)
    check_core_ports(ports, found)
    pins = {port: one_pin(found, sc_core.CELL, port) for port in sc_core.PORTS}
    block = Block(sc_core.CELL, program, sc_core.schematic(leaves, CORE_COMMAND), pins,
                  extent(program, [leaf.box() for leaf in leaves]), leaves, CORE_NETS)
    block.extra = {"design": design, "ports": ports,
                   "array": next(leaf.box() for leaf in leaves if leaf.role == "cap")}
    return block


def check_core_ports(ports, found):
    """vg and vo face the OTA on the right edge, every other port is on the left."""
    for port in sc_core.PORTS:
        edge = "right" if port in ("vg", "vo") else "left"
        if port not in ports or ports[port].get("edge") != edge:
            raise GonlayError(f"sc_core has no {port} port on its {edge} edge, which the integrator joins "
                              f"{'to the OTA' if edge == 'right' else 'at its left side'}")
        if port not in found or found[port][0][0] != "Metal3":
            raise GonlayError(f"sc_core's drawn block has no Metal3 pin {port} on its {edge} edge")
    boxes = [box for port in sc_core.PORTS for _, box in found[port]]
    right, left = max(box[2] for box in boxes), min(box[0] for box in boxes)
    for port in ("vg", "vo"):
        if found[port][0][1][2] != right:
            raise GonlayError(f"sc_core's pin {port} does not reach its right edge")
    for port in sc_core.PORTS:
        if ports[port]["edge"] == "left" and found[port][0][1][0] != left:
            raise GonlayError(f"sc_core's pin {port} does not reach its left edge")


def merge_leaves(blocks):
    """Leaf programs of both blocks, each cell name once."""
    cells = {}
    for block in blocks:
        for part in block.program["cells"]:
            if part["cell"] in cells and cells[part["cell"]] != part:
                raise GonlayError(f"ota_fc and sc_core both hold a leaf named {part['cell']}, drawn differently")
            cells[part["cell"]] = part
    return list(cells.values())


# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
def place(ota, core, tech, pitch):
    """sc_core at the left, the OTA mirrored at its right at the height where vg meets inn in one Metal3 run.

    Mirrored, the OTA's channel lies near its bottom, so the OTA stands
    about as high as sc_core instead of hanging below it.
    """
    grid = tech.placement_grid(CELL, PLACEMENT_STEP, PLACEMENT_STEP)

    def put(block, x, y):
        block.mn = tuple(int(value) for value in grid.mn([x, y]))
        block.x, block.y = (int(value) for value in grid[block.mn])
        if (block.x, block.y) != (x, y):
            raise GonlayError(f"{block.cell} falls off the placement grid at ({x}, {y})")

    put(core, 0, 0)
    vg, inn = core.pin("vg"), ota.pins["inn"][1]
    if (vg[1] + vg[3]) % 2 or (inn[1] + inn[3]) % 2:
        raise GonlayError("the vg and inn tracks have no centre on the database grid")
    ota.mirror = True
    rise = (vg[1] + vg[3]) // 2 + (inn[1] + inn[3]) // 2
    columns = {net: core.extent[2] + (index + 1) * pitch for index, net in enumerate(GAP_COLUMNS)}
    left = columns[GAP_COLUMNS[-1]] + pitch - ota.extent[0]
    left = -(-left // PLACEMENT_STEP) * PLACEMENT_STEP
    put(ota, left, rise)
    return columns


# ----------------------------------------------------------------------------
# top-level wiring
# ----------------------------------------------------------------------------
class Router:
    """Metal3 rows and Metal4 columns of the top level on one RoutingGrid, with lengths by net."""

    def __init__(self, tech, xs, rows):
        track = tech.grid("block_track")
        drop = tech.grid("block_drop")
        self.xs = sorted(set(xs))
        self.rows = sorted(rows.items())
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, (y, _) in enumerate(self.rows)}
        self.design = Design(name=CELL, libname="gonlay")
        grid = tech.routing_grid("integrator_m34", [(x, drop["width"]) for x in self.xs], self.rows, "via3",
                                 drop["layer"], track["layer"])
        self.wiring = Wiring(self.design, grid)
        self.lengths = {}
        self.pins = {}

    def point(self, x, y):
        return (self.column[x], self.row[y])

    def run(self, net, x0, x1, y):
        """Metal3 along a row."""
        self.wiring.route([self.point(x0, y), self.point(x1, y)], net, direction="horizontal")
        self.lengths[net] = self.lengths.get(net, 0) + abs(x1 - x0)

    def drop(self, net, x, y0, y1, vias=(True, True)):
        """Metal4 along a column, with a Via3 at each end asked for."""
        self.wiring.route([self.point(x, y0), self.point(x, y1)], net, vias=list(vias), direction="vertical")
        self.lengths[net] = self.lengths.get(net, 0) + abs(y1 - y0)

    def pin(self, net, start, end, edge, direction):
        made = self.wiring.pin(net, self.point(*start), self.point(*end), direction=direction)
        (x0, y0), (x1, y1) = made.xy.tolist()
        self.pins[net] = {"edge": edge, "layer": made.layer[0],
                          "box_um": [value / 1000 for value in (min(x0, x1), min(y0, y1), max(x0, x1),
                                                                 max(y0, y1))]}


def centre(box):
    return (box[1] + box[3]) // 2


def route(ota, core, gap, tech):
    """Top-level wiring and the ports.

    The mirrored OTA's channel holds out, inp, inn and ibias from the bottom
    up, in the order of vo and vg at sc_core's right edge, so vg and vout are
    each one straight Metal3 run and no top-level wire crosses vg. vcm leaves
    inp downward and vdd extends the OTA's bottom rail, both under sc_core to
    its left ports. vss climbs from the OTA's top rail and runs over the
    array. The channel tracks are entered from the left along their own rows,
    which hold no other shape there, and ibias leaves along its row to the
    right edge.
    """
    track, drop, rail = tech.grid("block_track"), tech.grid("block_drop"), tech.grid("block_rail")
    pitch = drop["width"] + drop["space"]
    thin, wide = track["width"], rail["width"]

    vg, vo = core.pin("vg"), core.pin("vo")
    inn, inp, out, ibias = (ota.pin(port) for port in ("inn", "inp", "out", "ibias"))
    ota_vdd, ota_vss = ota.pin("vdd"), ota.pin("vss")
    core_port = {port: core.pin(port) for port in sc_core.PORTS}
    rail_start = ota.x + ota.extra["outline"][0]
    right_edge = ota.x + ota.extra["outline"][2]

    # ---- rows: the blocks' own tracks, then the new ones under and over sc_core
    # vcm keeps to the OTA's vdd rail, as far as it can from the phase tracks
    # along sc_core's bottom, which would otherwise couple into it.
    below_vcm = ota_vdd[3] + rail["space"] + thin // 2
    above_vss = core.extent[3] + pitch + thin // 2
    vout_end = ota.at(ota.extent)[1] + drop["width"] // 2
    vout_pin = vout_end + PORT_LENGTH_NM
    wanted = [(centre(box), thin) for box in (vg, vo, inp, ibias)] + [
        (centre(ota_vdd), wide), (centre(ota_vss), wide), (below_vcm, thin), (above_vss, thin),
        (vout_end, thin), (vout_pin, thin)]
    wanted += [(centre(core_port[port]), thin) for port in LEFT_PORTS]
    wanted += [(centre(core_port[port]), wide) for port in ("vdd", "vss")]
    rows = {}
    for y, width in wanted:
        if rows.setdefault(y, width) != width:
            raise GonlayError(f"a {thin} nm track and a {wide} nm rail of the top level fall on y = {y} nm")
    if centre(vg) != centre(inn):
        raise GonlayError(f"vg at y = {centre(vg)} nm and inn at y = {centre(inn)} nm are not on one row")
    if centre(vo) != centre(out):
        raise GonlayError(f"vo at y = {centre(vo)} nm and out at y = {centre(out)} nm are not on one row")
    if below_vcm + thin // 2 + pitch > core.extent[1]:
        raise GonlayError(f"the vcm track under sc_core, {rail['space']} nm over the OTA's vdd rail at y = "
                          f"{below_vcm} nm, comes within {pitch} nm of sc_core's bottom at {core.extent[1]} nm")

    # ---- columns
    side = {net: core.extent[0] - (index + 1) * pitch for index, net in enumerate(SIDE_COLUMNS)}
    core_left, core_inner = core_port["vin"][0], core_port["vin"][2]
    core_right = vg[2]
    xs = list(side.values()) + list(gap.values()) + [
        core_left, core_inner, core_right, inn[0], inp[0], out[0], ibias[2], rail_start,
        rail_start + PORT_LENGTH_NM, right_edge - PORT_LENGTH_NM, right_edge]
    router = Router(tech, xs, rows)

    # ---- vg and vout, each one Metal3 run, vout's port at the bottom edge
    router.run("vg", core_right, inn[0], centre(vg))
    router.run("vout", core_right, out[0], centre(out))
    router.drop("vout", gap["vout"], vout_end, centre(out), vias=(False, True))
    router.pin("vout", (gap["vout"], vout_end), (gap["vout"], vout_pin), "bottom", "vertical")

    # ---- vcm: inp, down under the core, up to sc_core's vcm port
    router.run("vcm", gap["vcm"], inp[0], centre(inp))
    router.drop("vcm", gap["vcm"], below_vcm, centre(inp))
    router.run("vcm", side["vcm"], gap["vcm"], below_vcm)
    router.drop("vcm", side["vcm"], below_vcm, centre(core_port["vcm"]))
    router.run("vcm", side["vcm"], core_left, centre(core_port["vcm"]))

    # ---- vdd: the OTA's bottom rail drawn on under the core, up to sc_core's vdd port
    router.run("vdd", side["vdd"], rail_start, centre(ota_vdd))
    router.drop("vdd", side["vdd"], centre(ota_vdd), centre(core_port["vdd"]))
    router.run("vdd", side["vdd"], core_left, centre(core_port["vdd"]))
    router.wiring.route([router.point(rail_start, centre(ota_vdd)),
                         router.point(rail_start + PORT_LENGTH_NM, centre(ota_vdd))], "vdd", direction="horizontal")
    router.pin("vdd", (rail_start, centre(ota_vdd)), (rail_start + PORT_LENGTH_NM, centre(ota_vdd)), "bottom",
               "horizontal")

    # ---- vss: the OTA's top rail, up over the array, down to sc_core's vss port
    router.drop("vss", rail_start, centre(ota_vss), above_vss)
    router.run("vss", side["vss"], rail_start, above_vss)
    router.drop("vss", side["vss"], centre(core_port["vss"]), above_vss)
    router.run("vss", side["vss"], core_left, centre(core_port["vss"]))
    router.wiring.route([router.point(rail_start, centre(ota_vss)),
                         router.point(rail_start + PORT_LENGTH_NM, centre(ota_vss))], "vss", direction="horizontal")
    router.pin("vss", (rail_start, centre(ota_vss)), (rail_start + PORT_LENGTH_NM, centre(ota_vss)), "top",
               "horizontal")

    # ---- ibias out to the right edge along its own row
    router.run("ibias", ibias[2], right_edge, centre(ibias))
    router.pin("ibias", (right_edge - PORT_LENGTH_NM, centre(ibias)), (right_edge, centre(ibias)), "right",
               "horizontal")

    # ---- ports on sc_core's left edge, each a top-level shape over the core's own
    for port in LEFT_PORTS:
        y = centre(core_port[port])
        router.wiring.route([router.point(core_left, y), router.point(core_inner, y)], port,
                            direction="horizontal")
        router.pin(port, (core_left, y), (core_inner, y), "left", "horizontal")
    return router


# ----------------------------------------------------------------------------
# checks of the top level
# ----------------------------------------------------------------------------
def top_level_crossings(top_shapes, core_shapes):
    """Crossings of a phase line with vg that the top-level wiring adds, each with its shield."""
    own = {json.dumps(item, sort_keys=True) for item in sc_core.crossings(core_shapes)}
    return [item for item in sc_core.crossings(top_shapes + core_shapes)
            if json.dumps(item, sort_keys=True) not in own]


def over_array(top_shapes, array):
    """Top-level shapes that overlap the capacitor array's outline, by net."""
    return sorted({net for net, _, box in top_shapes
                   if box[0] < array[2] and array[0] < box[2] and box[1] < array[3] and array[1] < box[3]})


def shortest(lengths, net):
    """Nets whose top-level wiring is not longer than net's."""
    return sorted(other for other, length in lengths.items() if other != net and length <= lengths[net])


# ----------------------------------------------------------------------------
# views
# ----------------------------------------------------------------------------
def schematic(command):
    ota = [OTA_NETS[port] for port in ota_fc.PORTS]
    core = [CORE_NETS[port] for port in sc_core.PORTS]
    return "\n".join([
        f"* {CELL}: generated by gonlay {__version__}, {command or 'gonlay block integrator'}",
        "* do not edit, regenerate with the command above",
        f"* the subcircuits of {ota_fc.CELL} and {sc_core.CELL} are their own cells' schematics",
        f".subckt {CELL} {' '.join(PORTS)}",
        f"xota {' '.join(ota)} {ota_fc.CELL}",
        f"xcore {' '.join(core)} {sc_core.CELL}",
        f".ends {CELL}",
        "",
    ])


def um(box):
    return [value / 1000 for value in box]


def summarise(args, ota, core, router, outline, found):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {
        "cell": CELL,
        "ports": PORTS,
        "port_edges": {port: router.pins[port] for port in PORTS},
        "outline_um": um(outline),
        "width_um": width / 1000,
        "height_um": height / 1000,
        "area_um2": round(width * height / 1e6, 3),
        "aspect": round(max(width, height) / min(width, height), 3),
        "blocks": {
            name: {"cell": block.cell, "x_um": block.x / 1000, "y_um": block.y / 1000, "mn": list(block.mn),
                   "mirror": block.mirror, "box_um": um(block.at(block.extent)), "nets": block.nets}
            for name, block in (("ota", ota), ("core", core))
        },
        "bias_rows": ota.extra["bias_rows"],
        "net_length_um": {net: round(length / 1000, 3) for net, length in sorted(router.lengths.items())},
        "crossings": found,
        "unshielded": sum(1 for item in found if item["shield"] is None),
        "array_um": um(core.extra["array"]),
        "commands": {ota_fc.CELL: OTA_COMMAND, sc_core.CELL: CORE_COMMAND},
        "compared": {"layouts": [str(args.ota_layout), str(args.core_layout)],
                     "schematics": [str(args.ota_schematic), str(args.core_schematic)]},
        "from": str(args.ota_from),
        "sizing": str(args.sizing),
        "design": str(args.design),
    }


# ----------------------------------------------------------------------------
# layouts drawn here against the built ones
# ----------------------------------------------------------------------------
def read_layout(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GonlayError(f"{path} can't be read as GDS: {error}") from None
    return layout


class Prints:
    """A digest of every cell of a layout: its own shapes by layer and its instances by their cells' digests.

    Two cells with equal digests hold the same shapes and place cells of
    equal content at the same places, whatever the names of the kit's PCell
    variants, which KLayout numbers in the order of their making.
    """

    def __init__(self, layout):
        self.layout = layout
        self.known = {}

    def __call__(self, cell):
        index = cell.cell_index()
        if index not in self.known:
            lines = []
            for layer in self.layout.layer_indexes():
                shapes = cell.shapes(layer)
                if shapes.is_empty():
                    continue
                info = self.layout.get_info(layer)
                lines += sorted(f"{info.layer}/{info.datatype} {shape}" for shape in shapes.each())
            for instance in cell.each_inst():
                array = instance.cell_inst
                lines.append(f"{self(instance.cell)} {array.cplx_trans} {array.na} {array.nb} {array.a} {array.b}")
            self.known[index] = hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()
        return self.known[index]


def compare_layouts(built_path, drawn, block):
    """The block cell of the built GDS against the one realised here, cell for cell."""
    built = read_layout(built_path)
    if built.cell(block.cell) is None:
        raise GonlayError(f"{built_path} holds no cell {block.cell}; `make build` draws it")
    built_print, drawn_print = Prints(built), Prints(drawn)
    if built_print(built.cell(block.cell)) == drawn_print(drawn.cell(block.cell)):
        return
    leaves = sorted({part["cell"] for part in block.program["cells"]})
    differ = [name for name in leaves
              if built.cell(name) is None or built_print(built.cell(name)) != drawn_print(drawn.cell(name))]
    which = f"leaves {', '.join(differ)}" if differ else "its own wiring or the placement of its leaves"
    raise GonlayError(f"{built_path} differs from the {block.cell} drawn here in {which}; `make build` "
                      f"draws it again from the same inputs")


def write(program, output, netlist, summary, ota, core, args):
    """Realise, compare both blocks with the built ones, then write GDS, schematic and summary."""
    def check(staged):
        drawn = read_layout(staged)
        compare_layouts(args.ota_layout, drawn, ota)
        compare_layouts(args.core_layout, drawn, core)

    return output_files.write_cell(program, output, netlist, summary, check=check)


# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------
def build(args, tech, command=""):
    require_files(args)
    data = sizing.load(args.sizing)
    design = design_file.load(args.design)
    check_design(data, design, args.sizing, args.design)
    check_ota_ports(args.ota_from)

    # ---- both blocks, drawn as make draws them
    # Drawn at the same time, because from an empty cache each spends most of its
    # time waiting on KLayout harvests, one after another.
    with ThreadPoolExecutor(max_workers=2) as pool:
        drawing = [pool.submit(draw_ota, args, tech), pool.submit(draw_core, args, tech)]
        ota, core = [job.result() for job in drawing]
    same_text(args.ota_schematic, ota.schematic, ota.cell)
    same_text(args.core_schematic, core.schematic, core.cell)
    leaves = merge_leaves([ota, core])

    # ---- floorplan and top-level wiring
    drop = tech.grid("block_drop")
    gap = place(ota, core, tech, drop["width"] + drop["space"])
    router = route(ota, core, gap, tech)
    top_shapes = sc_core.net_shapes(router.design)
    found = top_level_crossings(top_shapes, sc_core.block_shapes(core.extra["design"], core.leaves))
    unshielded = [item for item in found if item["shield"] is None]
    if unshielded:
        raise GonlayError(f"the top-level wiring crosses phase lines with vg unshielded: "
                          f"{', '.join(item['phase'] + ' at ' + str(item['box_um']) for item in unshielded)}")
    inside = over_array(top_shapes, core.at(core.extra["array"]))
    if inside:
        raise GonlayError(f"the top-level wiring of {', '.join(inside)} enters the capacitor array's outline")
    shorter = shortest(router.lengths, "vg")
    if shorter:
        raise GonlayError(f"vg's top-level run of {router.lengths['vg'] / 1000:g} um is not the shortest: "
                          f"{', '.join(f'{net} {router.lengths[net] / 1000:g} um' for net in shorter)}")

    # ---- one program: leaves, the two blocks placing them, the top cell placing the blocks
    program = layout_export.export(router.design, tech)
    program["cells"] = leaves
    program["instances"] = []
    boxes = []
    for block in (ota, core):
        part = {key: value for key, value in block.program.items() if key != "cells"}
        part["cell"] = block.cell
        program["cells"].append(part)
        program["instances"].append({"cell": block.cell, "x": block.x, "y": block.y, "rotation": 0,
                                     "mirror": block.mirror})
        boxes.append(block.at(block.extent))
    outline = extent(program, boxes)
    summary = summarise(args, ota, core, router, outline, found)
    gds = write(program, args.output, schematic(command), summary, ota, core, args)
    return gds, summary
