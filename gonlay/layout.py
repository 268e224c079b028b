# ----------------------------------------------------------------------------
# layout.py  laygo2 design to a KLayout layout program
# ----------------------------------------------------------------------------
import numpy as np
from laygo2.object.physical import Instance, Rect, Text

from .errors import GonlayError

ROTATIONS = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
             "MX": (0, True), "MY": (180, True)}


def _box(xy, offset=(0, 0), extension=(0, 0)):
    (x0, y0), (x1, y1) = np.asarray(xy).tolist()
    x0, x1 = sorted((x0 + offset[0], x1 + offset[0]))
    y0, y1 = sorted((y0 + offset[1], y1 + offset[1]))
    x0, x1 = x0 - extension[0], x1 + extension[0]
    y0, y1 = y0 - extension[1], y1 + extension[1]
    if x0 == x1 or y0 == y1:
        raise GonlayError(f"zero-area rectangle at {xy}")
    return [int(x0), int(y0), int(x1), int(y1)]


def _extension(rect):
    return int(rect.hextension or 0), int(rect.vextension or 0)


def export(design, tech):
    """Flatten a laygo2 Design into PCell placements, rectangles and labels."""
    program = {"cell": design.cellname, "technology": tech.technology, "dbu_um": tech.dbu_um,
               "pcells": [], "rects": [], "labels": []}

    for instance in design.instances.values():
        if not isinstance(instance, Instance) or instance.libname != tech.pcell_library:
            raise GonlayError(f"instance {instance.name} is not a {tech.pcell_library} PCell")
        rotation, mirror = ROTATIONS[instance.transform]
        x, y = (int(value) for value in instance.xy)
        program["pcells"].append({"library": instance.libname, "pcell": instance.cellname,
                                  "params": instance.params["pcell"], "x": x, "y": y,
                                  "rotation": rotation, "mirror": mirror, "name": instance.name})

    for virtual in design.virtual_instances.values():
        if virtual.transform != "R0":
            raise GonlayError(f"virtual instance {virtual.name} has transform {virtual.transform}")
        for element in virtual.native_elements.values():
            if not isinstance(element, Rect):
                raise GonlayError(f"virtual instance {virtual.name} holds a {type(element).__name__}")
            program["rects"].append({"layer": list(tech.gds_layer(*element.layer)),
                                     "box": _box(element.xy, virtual.xy, _extension(element))})

    for rect in design.rects.values():
        program["rects"].append({"layer": list(tech.gds_layer(*rect.layer)),
                                 "box": _box(rect.xy, extension=_extension(rect))})

    # ---- pins, each a shape on the pin layer and a label at its centre
    for pin in design.pins.values():
        box = _box(pin.xy)
        metal = pin.layer[0]
        program["rects"].append({"layer": list(tech.gds_layer(metal, "pin")), "box": box})
        program["labels"].append({"layer": list(tech.gds_layer(metal, "text")), "text": pin.netname,
                                  "x": (box[0] + box[2]) // 2, "y": (box[1] + box[3]) // 2})

    for text in design.texts.values():
        x, y = (int(value) for value in np.asarray(text.xy).reshape(-1)[:2])
        program["labels"].append({"layer": list(tech.gds_layer(text.layer[0], "text")), "text": text.text,
                                  "x": x, "y": y})
    return program
