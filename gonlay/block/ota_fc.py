# ----------------------------------------------------------------------------
# ota_fc.py  the folded-cascode OTA from its leaves
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import design as design_file
from .. import layout as layout_export
from ..errors import GonlayError
from ..kit import PCELL_FINGER_UM
from ..prim import mirror, pair, single, sizing
from ..prim import output as output_files
from ..prim.wiring import Wiring
from . import netlist as sized_netlist
from .common import Columns, block_schematic, interval

CELL = "ota_fc"
PORTS = ["vdd", "vss", "ibias", "inp", "inn", "out"]
ROLES = ("pair", "bias", "bias_cascode", "fold", "fold_cascode", "load", "load_cascode", "generator")

LEAF_GAP_NM = 2000            # outline to outline, rings and NWell margins included
RAIL_GAP_NM = 1500            # rail edge to the nearest leaf outline
CHANNEL_GAP_NM = 1500         # channel's outer tracks to the leaves beside it
PAD_LENGTH_NM = 500           # Metal3 pad of a via stack, long enough for the least area
ASPECT_MAX = 3.0              # longer side over shorter side of the block's outline

# Pairs of nets routed as mirror images about the block's axis, side a left.
MIRRORED = [("fold_a", "fold_b")]


@dataclass
class Leaf:
    name: str                 # cell name, for example ota_pair
    role: str                 # instance name in the block, for example pair
    kind: str
    tier: int                 # 0 at the bottom
    nets: dict                # leaf port -> block net
    program: dict = field(default_factory=dict)
    design: object = None
    outline: tuple = ()       # leaf coordinates, rings and NWell included
    text: str = ""            # the leaf's subcircuit
    x: int = 0
    y: int = 0

    @property
    def ports(self):
        return list(self.nets)

    def box(self):
        x0, y0, x1, y1 = self.outline
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)


@dataclass
class Drop:
    net: str
    leaf: str
    x: int
    y: int                    # the pin's track
    target: int               # the channel track or rail it joins


# ----------------------------------------------------------------------------
# leaves
# ----------------------------------------------------------------------------
def plan_leaves(subcircuit, data, sizing_path, tech, cache_dir, command, rows=1):
    """Every leaf drawn by its generator, with its ports on the block's nets."""
    sized_netlist.check_devices(subcircuit, data, sizing_path)
    roles = subcircuit.roles
    for name in ROLES:
        if name not in roles:
            raise GonlayError(f"{subcircuit.source} has no role {name}, which ota_fc draws")
    narrow = [f"{role.name} ({role.w_um / role.ng:g} um)" for role in roles.values()
              if role.w_um / role.ng < PCELL_FINGER_UM - 1e-9]
    if narrow:
        raise GonlayError(f"fingers narrower than the {PCELL_FINGER_UM} um that the kit's PCell draws: "
                          f"{', '.join(narrow)}; rerun `gonlay size integrator`")
    if roles["pair"].ng != 2:
        raise GonlayError(f"the pair leaf draws each unit as two fingers, and role pair gives ng "
                          f"{roles['pair'].ng}")

    leaves = []
    drawn = pair.plan(sizing_path, cell="ota_pair", command=command)
    leaves.append(Leaf("ota_pair", "pair", "nmos", 2, dict(zip(pair.PORTS, [
        "inp", "inn", "fold_a", "fold_b", "tail", "vss"]))))
    leaves[-1].program, leaves[-1].design, guard = pair.draw(drawn, tech, cache_dir)
    leaves[-1].outline, leaves[-1].text = guard.extent, pair.netlist(drawn)

    leaves.append(bias_leaf(sizing_path, tech, cache_dir, command, rows))

    load_units = roles["load"].units
    if load_units.get("a") != load_units.get("b") or set(load_units) != {"a", "b"}:
        raise GonlayError(f"role load has units {load_units}, not equal a and b")
    load = mirror.plan(sizing_path, ratio="1:1", units=load_units["a"], role="load", cascode=True, dummies=1,
                       cell="ota_load", command=command)
    leaves.append(Leaf("ota_load", "load", "nmos", 1, dict(zip(load.ports, ["mirror_in", "out", "load_b",
                                                                             "vss"]))))
    leaves[-1].program, leaves[-1].design, guard, _ = mirror.draw(load, tech, cache_dir)
    leaves[-1].outline, leaves[-1].text = guard.extent, mirror.netlist(load)

    fold = mirror.plan(sizing_path, kind="pmos", cascode=True, dummies=1, cell="ota_fold", command=command)
    if fold.ports != ["ref", "cg", "rep", "out1", "out2", "mid1", "mid2", "vdd"]:
        raise GonlayError(f"the folding sources' leaf has ports {fold.ports}")
    leaves.append(Leaf("ota_fold", "fold", "pmos", 3, dict(zip(fold.ports, [
        "pmos_gate", "pmos_cascode_gate", "generator_source", "mirror_in", "out", "fold_a", "fold_b", "vdd"]))))
    leaves[-1].program, leaves[-1].design, guard, _ = mirror.draw(fold, tech, cache_dir)
    leaves[-1].outline, leaves[-1].text = guard.extent, mirror.netlist(fold)

    generator = roles["generator"]
    triode = single.plan("ota_gen", "pmos", generator.w_um, generator.l_um, "generator_source",
                         "pmos_cascode_gate", command=command)
    leaves.append(Leaf("ota_gen", "gen", "pmos", 3, dict(zip(triode.ports, triode.ports))))
    leaves[-1].program, leaves[-1].design, guard = single.draw(triode, tech, cache_dir)
    leaves[-1].outline, leaves[-1].text = guard.extent, single.netlist(triode)
    return leaves


def bias_leaf(sizing_path, tech, cache_dir, command, rows):
    """The bias mirror and its cascodes, folded into rows."""
    bias = mirror.plan(sizing_path, kind="nmos", cascode=True, dummies=1, cell="ota_bias", command=command,
                       **({"rows": rows} if rows != 1 else {}))
    names = {"ref": "ibias", "out1": "tail", "out2": "pmos_gate", "out3": "pmos_cascode_gate",
             "mid1": "tail_mid", "mid2": "pmos_reference_mid", "mid3": "generator_mid", "vss": "vss"}
    if [device.sized_as for device in bias.devices] != ["reference", "tail", "pmos_reference", "generator"]:
        raise GonlayError(f"the bias mirror's devices are {[device.sized_as for device in bias.devices]}, not "
                          f"reference, tail, pmos_reference and generator")
    leaf = Leaf("ota_bias", "bias", "nmos", 0, {port: names[port] for port in bias.ports})
    leaf.program, leaf.design, guard, _ = mirror.draw(bias, tech, cache_dir)
    leaf.outline, leaf.text = guard.extent, mirror.netlist(bias)
    return leaf


# ----------------------------------------------------------------------------
# row count of the bias mirror
# ----------------------------------------------------------------------------
def aspect(outline):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return max(width, height) / min(width, height)


def size_text(outline):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return f"{width / 1000:g} x {height / 1000:g} um ({aspect(outline):.3g}:1)"


def design_rows(design_path):
    """ota.block_rows of the design file, or None when it gives none."""
    design = design_file.load(design_path)
    value = (design.get("ota") or {}).get("block_rows")
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GonlayError(f"{design_path}: ota.block_rows = {value!r} must be a whole number of at least 1")
    return value


def first_fitting(counts, outline_of):
    """The first count whose outline lies within ASPECT_MAX, with that outline.

    outline_of gives None for a count that the mirror refuses, and the tried
    counts are returned with their outlines for the error message.
    """
    tried = []
    for count in counts:
        outline = outline_of(count)
        if outline is None:
            continue
        if aspect(outline) <= ASPECT_MAX:
            return count, outline, tried
        tried.append((count, outline))
    return None, None, tried


def fold_bias(leaves, sizing_path, tech, cache_dir, command, rows=None, source="--rows"):
    """Leaves with the bias mirror in its row count, and that count.

    leaves come from plan_leaves with the bias mirror in rows, or in one row
    when rows is None. Then the first count that the mirror accepts and that
    keeps the block within ASPECT_MAX is taken. Only the floorplan is worked
    out for each count, and nothing is realised.
    """
    index = next(number for number, leaf in enumerate(leaves) if leaf.role == "bias")
    if rows is not None:
        outline = frame(leaves, tech)[1]
        if aspect(outline) > ASPECT_MAX:
            raise GonlayError(f"the bias mirror in {rows} {'row' if rows == 1 else 'rows'} ({source}) draws ota_fc "
                              f"at {size_text(outline)}, beyond {ASPECT_MAX:g}:1; fold it into other rows")
        return leaves, rows

    units = sum(device.units for device in mirror.plan(sizing_path, kind="nmos", cascode=True, dummies=1,
                                                       cell="ota_bias").devices)
    one_row = leaves[index]

    def outline_of(count):
        try:
            leaves[index] = one_row if count == 1 else bias_leaf(sizing_path, tech, cache_dir, command, count)
        except GonlayError:
            return None
        return frame(leaves, tech)[1]

    count, _, tried = first_fitting(range(1, units + 1), outline_of)
    if count is None:
        found = "; ".join(f"{number} rows {size_text(box)}" for number, box in tried) or "none accepted"
        raise GonlayError(f"no row count from 1 to {units} of the bias mirror keeps ota_fc within "
                          f"{ASPECT_MAX:g}:1 ({found})")
    return leaves, count


# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
def pins(leaf):
    """Metal2 pins of a leaf in block coordinates, by port."""
    found = {}
    for pin in leaf.design.pins.values():
        (x0, y0), (x1, y1) = pin.xy.tolist()
        if pin.layer[0] != "Metal2":
            raise GonlayError(f"{leaf.name} pin {pin.netname} is on {pin.layer[0]}, not Metal2")
        found[pin.netname] = (min(x0, x1) + leaf.x, min(y0, y1) + leaf.y, max(x0, x1) + leaf.x,
                              max(y0, y1) + leaf.y)
    missing = [port for port in leaf.ports if port not in found]
    if missing:
        raise GonlayError(f"{leaf.name} has no pin for its ports {', '.join(missing)}")
    return found


def _snap(value, step=10):
    return (value // step) * step


def place(leaves, channel_height):
    """NMOS tiers up from the vss rail, the channel, then the PMOS tier under the vdd rail."""
    tiers = sorted({leaf.tier for leaf in leaves})
    y = 0
    channel = None
    for tier in tiers:
        row = [leaf for leaf in leaves if leaf.tier == tier]
        if channel is None and all(leaf.kind == "pmos" for leaf in row):
            channel = (y - LEAF_GAP_NM + CHANNEL_GAP_NM, y - LEAF_GAP_NM + CHANNEL_GAP_NM + channel_height)
            y = channel[1] + CHANNEL_GAP_NM
        # the first leaf of a tier is centred on the axis, the rest follow at its right
        x = None
        for leaf in row:
            x0, y0, x1, y1 = leaf.outline
            if x is None:
                leaf.x = _snap(-(x0 + x1) // 2)
            else:
                leaf.x = _snap(x - x0 + 9)
            leaf.y = _snap(y - y0 + 9)
            x = leaf.box()[2] + LEAF_GAP_NM
        y = max(leaf.box()[3] for leaf in row) + LEAF_GAP_NM
    if channel is None:
        raise GonlayError("the floorplan has no PMOS tier above the NMOS tiers")
    return channel


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------
def route_drops(leaves, targets, pitch, pad):
    """One drop per leaf pin of a routed net, from the pin's track to its net's channel track or rail.

    The narrowest pins choose first, and a mirrored pair of nets takes columns
    at equal distances from the axis.
    """
    columns = Columns(pitch)
    placed = {leaf.name: pins(leaf) for leaf in leaves}
    jobs = []
    for leaf in leaves:
        ports = {net: port for port, net in leaf.nets.items()}
        paired = set()
        for left, right in MIRRORED:
            if left in ports and right in ports:
                boxes = (placed[leaf.name][ports[left]], placed[leaf.name][ports[right]])
                jobs.append((min(box[2] - box[0] for box in boxes), leaf, (left, right), boxes))
                paired |= {left, right}
        for net, port in ports.items():
            if net in targets and net not in paired:
                box = placed[leaf.name][port]
                jobs.append((box[2] - box[0], leaf, (net,), (box,)))

    drops = []
    for _, leaf, nets, boxes in sorted(jobs, key=lambda job: (job[0], job[1].name, job[2])):
        heights = [(box[1] + box[3]) // 2 for box in boxes]
        intervals = [interval(y, targets[net], pad) for net, y in zip(nets, heights)]
        if len(nets) == 2:
            choices = [(-distance, distance) for distance in range(pitch // 2, 400 * pitch, 10)]
        else:
            choices = [(x,) for x in columns.candidates((boxes[0][0], boxes[0][2]),
                                                        (boxes[0][0] + boxes[0][2]) // 2)]
        for xs in choices:
            if all(box[0] <= x <= box[2] and columns.free(x, *span)
                   for x, box, span in zip(xs, boxes, intervals)):
                for x, net, y, span in zip(xs, nets, heights, intervals):
                    columns.take(x, *span, net)
                    drops.append(Drop(net, leaf.name, x, y, targets[net]))
                break
        else:
            raise GonlayError(f"no free Metal4 column reaches {' and '.join(nets)} in {leaf.name}")
    return drops


def routed_nets(leaves):
    """Nets that join two leaves or reach a port, in a fixed order."""
    counts = {}
    for leaf in leaves:
        for net in leaf.nets.values():
            counts[net] = counts.get(net, 0) + 1
    return [net for net in sorted(counts) if (counts[net] > 1 or net in PORTS) and net not in ("vdd", "vss")]


def frame(leaves, tech):
    """Leaves placed, the channel holding one Metal3 track per net, and the rails.

    Gives the track heights by net and the block's outline.
    """
    track = tech.grid("block_track")
    rail = tech.grid("block_rail")
    pitch = track["width"] + track["space"]
    signals = routed_nets(leaves)
    channel = place(leaves, (len(signals) - 1) * pitch)
    rows = {net: channel[0] + index * pitch for index, net in enumerate(signals)}
    boxes = [leaf.box() for leaf in leaves]
    left, right = min(box[0] for box in boxes), max(box[2] for box in boxes)
    bottom, top = min(box[1] for box in boxes), max(box[3] for box in boxes)
    rows["vss"] = _snap(bottom - RAIL_GAP_NM - rail["width"] // 2)
    rows["vdd"] = _snap(top + RAIL_GAP_NM + rail["width"] // 2) + 10
    outline = (_snap(left), rows["vss"] - rail["width"] // 2, _snap(right) + 10, rows["vdd"] + rail["width"] // 2)
    return rows, outline, channel


def draw(leaves, tech):
    track = tech.grid("block_track")
    drop = tech.grid("block_drop")
    rail = tech.grid("block_rail")
    pitch = track["width"] + track["space"]

    # ---- floorplan
    rows, outline, channel = frame(leaves, tech)
    left, right = outline[0], outline[2] - 10
    pad = max(tech.via_pad("via3")[0], PAD_LENGTH_NM // 2)
    drops = route_drops(leaves, rows, pitch, pad)

    # ---- grids over every drop column, pin track, channel track and rail
    widths = {rows[net]: rail["width"] if net in ("vdd", "vss") else track["width"] for net in rows}
    for found in drops:
        widths.setdefault(found.y, track["width"])
    xs = sorted({found.x for found in drops} | {left, right + 10})
    columns = [(x, drop["width"]) for x in xs]
    grid_rows = sorted(widths.items())
    column_index = {x: index for index, x in enumerate(xs)}
    row_index = {y: index for index, (y, _) in enumerate(grid_rows)}
    design = Design(name=CELL, libname="gonlay")
    upper = Wiring(design, tech.routing_grid("block_m34", columns, grid_rows, "via3", drop["layer"], track["layer"]))
    lower = Wiring(design, tech.routing_grid("block_m23", columns, grid_rows, "via2", track["layer"], "Metal2"))

    # ---- drops: via stack on the pin, Metal4 to the channel or rail
    spans = {}
    for found in drops:
        column, pin_row, target_row = column_index[found.x], row_index[found.y], row_index[found.target]
        lower.via((column, pin_row), found.net)
        upper.via((column, pin_row), found.net)
        design.append(Rect(xy=[[found.x - track["width"] // 2, found.y - PAD_LENGTH_NM // 2],
                               [found.x + track["width"] // 2, found.y + PAD_LENGTH_NM // 2]],
                           layer=[track["layer"], "drawing"], netname=found.net))
        upper.route([(column, pin_row), (column, target_row)], found.net, vias=[False, True],
                    direction="vertical")
        spans.setdefault(found.net, []).append(column)

    # ---- channel tracks and rails, each port labelled on its own
    last = len(xs) - 1
    for net, y in sorted(rows.items(), key=lambda item: item[1]):
        if net in ("vdd", "vss"):
            start, end = 0, last
        else:
            found = sorted(spans.get(net, []))
            if not found:
                raise GonlayError(f"net {net} has no drop")
            start, end = found[0], found[-1]
            if start == end:
                end = start + 1 if start < last else start - 1
                start, end = sorted((start, end))
        upper.route([(start, row_index[y]), (end, row_index[y])], net, direction="horizontal")
        if net in PORTS:
            upper.pin(net, (start, row_index[y]), (end, row_index[y]), direction="horizontal")

    program = layout_export.export(design, tech)
    program["cells"] = []
    program["instances"] = []
    for leaf in leaves:
        part = dict(leaf.program)
        part["cell"] = leaf.name
        program["cells"].append(part)
        program["instances"].append({"cell": leaf.name, "x": leaf.x, "y": leaf.y})
    return program, drops, outline, channel


# ----------------------------------------------------------------------------
# views
# ----------------------------------------------------------------------------
def schematic(leaves, command):
    return block_schematic(CELL, PORTS, leaves, command or "gonlay block ota_fc",
                           "gonlay's primitive generators, its devices and dummies repeated below")


def summarise(leaves, outline, drops, channel, source, sizing_path):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return {
        "cell": CELL,
        "ports": PORTS,
        "from": str(source),
        "sizing": str(sizing_path),
        "outline_um": [value / 1000 for value in outline],
        "width_um": width / 1000,
        "height_um": height / 1000,
        "area_um2": round(width * height / 1e6, 3),
        "aspect": round(max(width, height) / min(width, height), 3),
        "channel_um": [value / 1000 for value in channel],
        "leaves": {leaf.role: {"cell": leaf.name, "tier": leaf.tier, "x_um": leaf.x / 1000, "y_um": leaf.y / 1000,
                               "box_um": [value / 1000 for value in leaf.box()], "nets": leaf.nets}
                   for leaf in leaves},
        "drops": [{"net": found.net, "leaf": found.leaf, "x_um": found.x / 1000} for found in drops],
    }


def plan(source, sizing_path, tech, cache_dir, command="", rows=None, design_path=None):
    """Every leaf of the block, its bias mirror's row count and where that count comes from.

    --rows comes first, then the design's ota.block_rows, then the fewest rows
    within ASPECT_MAX.
    """
    subcircuit = sized_netlist.read(source, CELL)
    if subcircuit.ports != PORTS:
        raise GonlayError(f"{source}: .subckt {CELL} has ports {subcircuit.ports}, not {PORTS}")
    data = sizing.load(sizing_path)
    rows_from = "--rows"
    if rows is None and design_path is not None:
        rows, rows_from = design_rows(design_path), f"ota.block_rows of {design_path}"
    if rows is None:
        rows_from = f"the fewest rows within {ASPECT_MAX:g}:1"
    leaves = plan_leaves(subcircuit, data, sizing_path, tech, cache_dir, command, rows=1 if rows is None else rows)
    leaves, rows = fold_bias(leaves, sizing_path, tech, cache_dir, command, rows, rows_from)
    return leaves, rows, rows_from


def build(source, sizing_path, output, tech, cache_dir, command="", rows=None, design_path=None):
    leaves, rows, rows_from = plan(source, sizing_path, tech, cache_dir, command, rows, design_path)
    program, drops, outline, channel = draw(leaves, tech)
    summary = summarise(leaves, outline, drops, channel, source, sizing_path)
    summary["bias_rows"] = {"rows": rows, "from": rows_from}
    gds = output_files.write_cell(program, output, schematic(leaves, command), summary)
    return gds, summary
