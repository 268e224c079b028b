# ----------------------------------------------------------------------------
# ring_drawing.py  small drawn cells for the guard-ring rule tests
# ----------------------------------------------------------------------------
import importlib.util
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Substrate": (40, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

# kit contact size and grid, nm
CONTACT = 160
PITCH   = 340

STACK = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
STACK_VIAS = ["Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def load(name):
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, ROOT / "rules" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box) if isinstance(box, tuple) else box)
    return result


class Cell:
    def __init__(self, name="pair"):
        self.name = name
        self.shapes = defaultdict(db.Region)
        self.labels = []
        self.children = []

    def add(self, layer, shapes):
        self.shapes[layer] = (self.shapes[layer] + shapes).merged()

    def label(self, text, x, y, layer=(10, 25)):
        self.labels.append((layer, text, x, y))

    def place(self, child, trans):
        self.children.append((child, trans))

    def build(self, layout):
        cell = layout.create_cell(self.name)
        for layer, shapes in self.shapes.items():
            number = LAYERS[layer] if isinstance(layer, str) else layer
            cell.shapes(layout.layer(*number)).insert(shapes)
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))
        for child, trans in self.children:
            placed = layout.cell(child.name) or child.build(layout)
            cell.insert(db.CellInstArray(placed.cell_index(), trans))
        return cell

    def write(self, folder, name="pair.gds"):
        layout = db.Layout()
        layout.dbu = 0.001
        self.build(layout)
        path = Path(folder) / name
        layout.write(str(path))
        return path


def contact_grid(band, enclosure=140):
    # Cont on a 340 nm grid from the band's lower left corner, kept where
    # Activ encloses it by the enclosure (140 nm in the kit's ptap1).
    keep = band.sized(-enclosure)
    corner = band.bbox().p1
    grid = db.Region()
    for i in range(band.bbox().width() // PITCH + 1):
        for j in range(band.bbox().height() // PITCH + 1):
            x = corner.x + enclosure + i * PITCH
            y = corner.y + enclosure + j * PITCH
            grid.insert(db.Box(x, y, x + CONTACT, y + CONTACT))
    return grid.inside(keep)


def kinds(found):
    return {violation.kind.split(" (")[0] for violation in found}
