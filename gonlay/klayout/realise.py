# ----------------------------------------------------------------------------
# realise.py  layout program to GDS with the kit's PCells
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r realise.py -rd program=PROGRAM.json -rd gds=OUT.gds
import json
import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"realise: {message}\n")
    sys.exit(3)


with open(program) as handle:  # noqa: F821 (set by -rd)
    spec = json.load(handle)

layout = pya.Layout()
layout.dbu = spec["dbu_um"]
layout.technology_name = spec["technology"]
variants = {}


def draw(cell, part):
    # ---- kit devices
    for device in part.get("pcells", []):
        key = (device["library"], device["pcell"], json.dumps(device["params"], sort_keys=True))
        if key not in variants:
            if pya.Library.library_by_name(device["library"], spec["technology"]) is None:
                fail(f"PCell library {device['library']} not found; KLAYOUT_PATH must hold the kit's klayout folder")
            variant = layout.create_cell(device["pcell"], device["library"], device["params"])
            if variant is None:
                fail(f"PCell {device['pcell']} refused parameters {device['params']}")
            variants[key] = variant.cell_index()
        trans = pya.Trans(device["rotation"] // 90, device["mirror"], device["x"], device["y"])
        cell.insert(pya.CellInstArray(variants[key], trans))

    # ---- own shapes
    for rect in part.get("rects", []):
        index = layout.layer(rect["layer"][0], rect["layer"][1])
        cell.shapes(index).insert(pya.Box(*rect["box"]))

    for label in part.get("labels", []):
        index = layout.layer(label["layer"][0], label["layer"][1])
        cell.shapes(index).insert(pya.Text(label["text"], pya.Trans(label["x"], label["y"])))


def place(cell, part, cells):
    for instance in part.get("instances", []):
        if instance["cell"] not in cells or instance["cell"] == part["cell"]:
            fail(f"instance of cell {instance['cell']} in {part['cell']}, which the program does not give before it")
        trans = pya.Trans(instance.get("rotation", 0) // 90, instance.get("mirror", False), instance["x"],
                          instance["y"])
        cell.insert(pya.CellInstArray(cells[instance["cell"]].cell_index(), trans))


# ---- cells of a block, each placing cells given before it, then the top cell
leaves = {}
for part in spec.get("cells", []):
    if part["cell"] in leaves or part["cell"] == spec["cell"]:
        fail(f"cell {part['cell']} is given twice")
    leaves[part["cell"]] = layout.create_cell(part["cell"])
    draw(leaves[part["cell"]], part)
    place(leaves[part["cell"]], part, leaves)

top = layout.create_cell(spec["cell"])
draw(top, spec)
place(top, spec, leaves)

# ---- write
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.gds2_write_timestamps = False
options.write_context_info = False
temporary = gds + ".partial"  # noqa: F821 (set by -rd)
layout.write(temporary, options)
os.replace(temporary, gds)  # noqa: F821
