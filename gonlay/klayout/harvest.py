# ----------------------------------------------------------------------------
# harvest.py  outline and plates of one SG13_dev PCell
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r harvest.py -rd request=REQUEST.json -rd result=OUT.json
import json
import sys

import pya


def fail(message):
    sys.stderr.write(f"harvest: {message}\n")
    sys.exit(3)


with open(request) as handle:  # noqa: F821 (set by -rd)
    spec = json.load(handle)

library = pya.Library.library_by_name(spec["library"], spec["technology"])
if library is None:
    fail(f"PCell library {spec['library']} not found; KLAYOUT_PATH must hold the kit's klayout folder")
if spec["pcell"] not in library.layout().pcell_names():
    fail(f"library {spec['library']} has no PCell {spec['pcell']}")

layout = pya.Layout()
layout.dbu = spec["dbu_um"]
layout.technology_name = spec["technology"]
variant = layout.create_cell(spec["pcell"], spec["library"], spec["params"])
if variant is None:
    fail(f"PCell {spec['pcell']} refused parameters {spec['params']}")

shapes = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    region = pya.Region(variant.begin_shapes_rec(index)).merged()
    if region.is_empty():
        continue
    boxes = [[box.left, box.bottom, box.right, box.top] for box in (poly.bbox() for poly in region.each())]
    shapes[f"{info.layer}/{info.datatype}"] = sorted(boxes)

bbox = variant.bbox()
if bbox.empty():
    fail(f"PCell {spec['pcell']} drew nothing for {spec['params']}")

with open(result, "w") as handle:  # noqa: F821 (set by -rd)
    json.dump({"bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top], "shapes": shapes}, handle, indent=1, sort_keys=True)
