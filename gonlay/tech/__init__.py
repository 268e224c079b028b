# ----------------------------------------------------------------------------
# __init__.py  SG13G2 technology for laygo2
# ----------------------------------------------------------------------------
from functools import lru_cache
from pathlib import Path

import numpy as np
import yaml
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import ParameterizedInstanceTemplate, UserDefinedTemplate

from ..errors import GonlayError
from ..klayout import run as klayout_run

TECH_FILE = Path(__file__).resolve().parent / "sg13g2.yaml"


class Tech:
    def __init__(self, data):
        self.data = data
        self.kit = data["kit"]
        self.technology = data["technology"]
        self.pcell_library = data["pcell_library"]
        self.dbu_um = data["dbu_um"]
        self.layers = data["layers"]
        self.rules = data["rules"]
        self.grids = data["grids"]
        self.vias = data["vias"]
        self.templates = data["templates"]

    def gds_layer(self, name, purpose="drawing"):
        try:
            return tuple(self.layers[name][purpose])
        except KeyError as error:
            raise GonlayError(f"layer {name}/{purpose} is not in {TECH_FILE.name}") from error

    def rule(self, name):
        try:
            return self.rules[name]["value"]
        except KeyError as error:
            raise GonlayError(f"rule {name} is not in {TECH_FILE.name}") from error

    def grid(self, name):
        return self.grids[name]

    def gds_key(self, layer):
        return "%d/%d" % self.gds_layer(layer)

    # ---- placement grid
    def placement_grid(self, name, pitch_x, pitch_y, offset_y=0):
        vgrid = OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0])
        hgrid = OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[offset_y % pitch_y])
        return PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid)

    # ---- routing grid
    def routing_grid(self, name, columns, rows, via, vertical_layer, horizontal_layer):
        """laygo2 RoutingGrid over explicit track centres.

        columns and rows are lists of (centre, width) in nm, ascending. Every
        crossing carries the via template named by via. laygo2 wraps an index
        past the last track into a next period, so callers check indices
        against column_count and row_count.
        """
        for label, tracks in (("column", columns), ("row", rows)):
            centres = [centre for centre, _ in tracks]
            if not centres or centres != sorted(set(centres)):
                raise GonlayError(f"routing grid {name}: {label} centres must be distinct and ascending, not {centres}")
        vertical = OneDimGrid(name=f"{name}_x", scope=[columns[0][0], columns[-1][0] + 1],
                              elements=[centre for centre, _ in columns])
        horizontal = OneDimGrid(name=f"{name}_y", scope=[rows[0][0], rows[-1][0] + 1],
                                elements=[centre for centre, _ in rows])

        def mapping(values):
            return CircularMapping(elements=list(values), dtype=object)

        vertical_width = [width for _, width in columns]
        horizontal_width = [width for _, width in rows]
        template = self.via_template(via)
        grid = RoutingGrid(
            name=name, vgrid=vertical, hgrid=horizontal,
            vwidth=CircularMapping(vertical_width), hwidth=CircularMapping(horizontal_width),
            vextension=CircularMapping([width // 2 for width in vertical_width]),
            hextension=CircularMapping([width // 2 for width in horizontal_width]),
            vlayer=mapping([[vertical_layer, "drawing"]] * len(columns)),
            hlayer=mapping([[horizontal_layer, "drawing"]] * len(rows)),
            pin_vlayer=mapping([[vertical_layer, "pin"]] * len(columns)),
            pin_hlayer=mapping([[horizontal_layer, "pin"]] * len(rows)),
            viamap=CircularMappingArray(elements=[[template] * len(rows) for _ in columns], dtype=object),
            primary_grid="horizontal",
        )
        grid.column_count, grid.row_count = len(columns), len(rows)
        return grid

    # ---- via templates
    def via_template(self, name):
        spec = self.vias[name]
        size, space = spec["size"], spec["space"]
        below, above = spec["enclosure"]

        def extent(params):
            columns, rows = params.get("cuts", [1, 1])
            return columns * size + (columns - 1) * space, rows * size + (rows - 1) * space

        def bbox_func(params):
            width, height = extent(params)
            margin = max(below, above)
            return np.array([[-width // 2 - margin, -height // 2 - margin],
                             [width // 2 + margin, height // 2 + margin]])

        def pins_func(params):
            return {}

        def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
            params = params or {}
            columns, rows = params.get("cuts", [1, 1])
            width, height = extent(params)
            x0, y0 = -width // 2, -height // 2
            elements = {
                "below": Rect(xy=[[x0 - below, y0 - below], [x0 + width + below, y0 + height + below]],
                              layer=[spec["below"], "drawing"], netname=params.get("netname")),
                "above": Rect(xy=[[x0 - above, y0 - above], [x0 + width + above, y0 + height + above]],
                              layer=[spec["above"], "drawing"], netname=params.get("netname")),
            }
            for column in range(columns):
                for row in range(rows):
                    cx = x0 + column * (size + space)
                    cy = y0 + row * (size + space)
                    elements[f"cut_{column}_{row}"] = Rect(xy=[[cx, cy], [cx + size, cy + size]],
                                                           layer=[spec["cut"], "drawing"])
            return VirtualInstance(name=name, xy=np.array([0, 0]), libname="gonlay", cellname=name or "via",
                                   native_elements=elements, transform=transform, params=params)

        return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func,
                                   name=name)

    def via_pad(self, name):
        """Half width of the metal pads below and above a single-cut via."""
        spec = self.vias[name]
        below, above = spec["enclosure"]
        return spec["size"] // 2 + below, spec["size"] // 2 + above

    # ---- device templates
    def pcell_template(self, template, cache_dir):
        """laygo2 template over a kit PCell, its outline and plates harvested by KLayout."""
        spec = self.templates[template]

        def harvested(params):
            return klayout_run.harvest(self, spec["pcell"], pcell_params(params), cache_dir)

        def pcell_params(params):
            missing = [name for name in spec["params"] if name not in params]
            if missing:
                raise GonlayError(f"template {template} needs parameters {missing}")
            return {name: params[name] for name in spec["params"]}

        def bbox_func(params):
            box = harvested(params)["bbox"]
            return np.array([[box[0], box[1]], [box[2], box[3]]])

        def pins_func(params):
            shapes = harvested(params)["shapes"]
            pins = {}
            for role, layer in spec.get("plates", {}).items():
                boxes = shapes.get(self.gds_key(layer))
                if not boxes:
                    raise GonlayError(f"PCell {spec['pcell']} drew no {layer} for its {role} plate")
                box = boxes[0]
                pins[role] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"], netname=role)
            for prefix, layer in spec.get("stripes", {}).items():
                boxes = sorted(shapes.get(self.gds_key(layer), []))
                if not boxes:
                    raise GonlayError(f"PCell {spec['pcell']} drew no {layer} stripes")
                for index, box in enumerate(boxes):
                    pins[f"{prefix}{index}"] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"],
                                                   netname=f"{prefix}{index}")
            return pins

        template_object = ParameterizedInstanceTemplate(libname=self.pcell_library, cellname=spec["pcell"],
                                                        bbox_func=bbox_func, pins_func=pins_func)
        template_object.harvested = harvested
        return template_object


@lru_cache(maxsize=None)
def load():
    with open(TECH_FILE) as handle:
        return Tech(yaml.safe_load(handle))
