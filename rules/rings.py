# ----------------------------------------------------------------------------
# rings.py  shared parts of the guard-ring rules
# ----------------------------------------------------------------------------
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers (GDS layer, datatype)
# ============================================================================
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
LABEL   = 25

# via, metal below, metal above
VIAS = (
    ((19, 0),  "Metal1",    "Metal2"),
    ((29, 0),  "Metal2",    "Metal3"),
    ((49, 0),  "Metal3",    "Metal4"),
    ((66, 0),  "Metal4",    "Metal5"),
    ((125, 0), "Metal5",    "TopMetal1"),
    ((133, 0), "TopMetal1", "TopMetal2"),
)

CONTACT_REACH_UM = 1.0

# ============================================================================
# Violations
# ============================================================================
NO_CONTACTS = "ring without contacts"
SPARSE      = f"ring Activ farther than {CONTACT_REACH_UM:g} um from a contact"
NO_LOOP     = "ring without a closed Metal1 loop"
CONTACT_OFF = "ring contact off its Metal1 loop"


def ring_unstrapped(supply):
    return f"ring with no metal path to {supply}"


def tap_unstrapped(tap, supply):
    return f"{tap} with no metal path to {supply}"


def no_supply_text(supply):
    return f"cell has no {supply} text"


def supply_text_off(supply):
    return f"{supply} text off its metal"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name:   str
    script: str
    gate:   str
    ring:   str
    tap:    str
    supply: str


@dataclass
class Violation:
    rule: str
    kind: str
    box: db.DBox

    def __str__(self):
        box = self.box
        return (f"{self.rule}: {self.kind} at ({box.left:.3f}, {box.bottom:.3f})"
                f"-({box.right:.3f}, {box.top:.3f}) um")


@dataclass
class Report:
    cell: str
    violations: list
    gates: int
    rings: int
    taps: int


def report(geometry, rule, faults, gates, rings, taps):
    """Violations of kinds in the order found, each kind's places from lower left."""
    order = {}
    for kind, _ in faults:
        order.setdefault(kind, len(order))
    faults = sorted(faults, key=lambda fault: (order[fault[0]], fault[1].bottom, fault[1].left))
    violations = [Violation(rule.name, kind, geometry.um(box)) for kind, box in faults]
    return Report(geometry.cell.name, violations, gates, rings, taps)


# ============================================================================
# Cell geometry
# ============================================================================
class Geometry:
    """Flattened, merged shapes of one cell and the texts of the cell itself."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer, string):
        # Texts of subcells are left out, because the labels of a PCell do not
        # name the nets of the cell that places it.
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.text for shape in self.cell.shapes(index).each(db.Shapes.STexts)
                if shape.text.string == string]

    def um(self, box):
        return box.to_dtype(self.dbu)


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell named {name}")
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {name} holds no shapes")
    return Geometry(layout, cell)


# ============================================================================
# Rings
# ============================================================================
def holes(polygon):
    region = db.Region()
    for number in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return region.merged()


def closed_rings(taps):
    return [polygon for polygon in taps.each() if polygon.holes() > 0]


def ring_holes(rings):
    region = db.Region()
    for ring in rings:
        region += holes(ring)
    return region.merged()


def metal_loop(ring, metal1):
    # Metal1 is clipped to the ring's Activ, so straps leaving the ring and
    # fingers reaching into the hole neither close nor split the loop.
    band = db.Region(ring)
    openings = holes(ring)
    for piece in (metal1 & band).merged().each():
        if openings.not_inside(holes(piece)).is_empty():
            return piece
    return None


def ring_faults(ring, cont, metal1, reach):
    """Kinds and boxes (dbu) of the contact and Metal1 faults of one ring."""
    faults = []
    band = db.Region(ring)
    contacts = cont.inside(band)

    # contacts
    if contacts.is_empty():
        faults.append((NO_CONTACTS, ring.bbox()))
    else:
        for piece in (band - contacts.sized(reach)).each():
            faults.append((SPARSE, piece.bbox()))

    # Metal1 loop
    loop = metal_loop(ring, metal1)
    if loop is None:
        faults.append((NO_LOOP, ring.bbox()))
    elif not contacts.is_empty():
        for contact in contacts.not_inside(db.Region(loop)).each():
            faults.append((CONTACT_OFF, contact.bbox()))
    return faults


# ============================================================================
# Metal path to a supply
# ============================================================================
def supply_net(geometry, supply):
    """Metal polygons joined to a supply text through metal and vias alone."""
    metals = {name: geometry.region((number, DRAWING)) for name, number in METALS.items()}
    reached = {}
    faults = []

    # seeds
    labels = 0
    for name, number in METALS.items():
        marks = geometry.texts((number, LABEL), supply)
        labels += len(marks)
        for mark in marks:
            if metals[name].interacting(db.Texts(mark)).is_empty():
                point = mark.trans.disp
                faults.append((f"{supply_text_off(supply)} ({name})", db.Box(point, point)))
        reached[name] = metals[name].interacting(db.Texts(marks)) if marks else db.Region()
    if labels == 0:
        faults.append((no_supply_text(supply), geometry.cell.bbox()))

    # flood through the vias
    vias = [(geometry.region(layer), lower, upper) for layer, lower, upper in VIAS]
    grown = True
    while grown:
        grown = False
        for via, lower, upper in vias:
            for near, far in ((lower, upper), (upper, lower)):
                joining = via.overlapping(reached[near])
                if joining.is_empty():
                    continue
                wider = metals[far].overlapping(joining + reached[far])
                if wider.count() > reached[far].count():
                    reached[far] = wider
                    grown = True
    return reached, faults


def unstrapped(taps, cont, metal1):
    """Taps with no contact under Metal1 of the supply net."""
    return taps.not_overlapping(cont.overlapping(metal1))


def supply_faults(geometry, taps, cont, tap, supply):
    # A cell without taps has nothing to strap and needs no supply text.
    if taps.is_empty():
        return []
    reached, faults = supply_net(geometry, supply)
    for polygon in unstrapped(taps, cont, reached["Metal1"]).each():
        kind = ring_unstrapped(supply) if polygon.holes() else tap_unstrapped(tap, supply)
        faults.append((kind, polygon.bbox()))
    return faults


# ============================================================================
# Command line
# ============================================================================
def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main(arguments, rule, check):
    if len(arguments) != 2:
        print(f"usage: {rule.script} GDS CELL", file=sys.stderr)
        return 2
    gds, cell = arguments
    try:
        result = check(gds, cell)
    except RuleError as error:
        print(f"{rule.script}: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash must not read as a list of violations, so it exits 2.
        traceback.print_exc()
        print(f"{rule.script}: {gds} {cell}: the rule crashed", file=sys.stderr)
        return 2

    if result.violations:
        for violation in result.violations:
            print(violation)
        print(f"{cell}: {plural(len(result.violations), rule.name + ' violation')}", file=sys.stderr)
        return 1
    print(f"{cell}: passed the {rule.name} rule, {plural(result.gates, rule.gate)} in "
          f"{plural(result.rings, rule.ring)}, {plural(result.taps, rule.tap)} "
          f"strapped to {rule.supply}")
    return 0
