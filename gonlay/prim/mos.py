# ----------------------------------------------------------------------------
# mos.py  MOS finger rows harvested from the kit's PCells
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from ..errors import GonlayError

MANUFACTURING_GRID = 5
PLACEMENT_STEP = 10

# gate contact row above the Activ, and the least finger width that leaves a
# routing row inside the Activ for the source and drain stripes
GATE_ROW_OFFSET = 340
MIN_FINGER_NM = 260


def microns(nm):
    return f"{nm / 1000:g}u"


def nm(value_um, name, step=MANUFACTURING_GRID):
    """A length in um as whole nm on a grid step."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % step:
        raise GonlayError(f"{name} of {value_um} um must be a multiple of {step} nm")
    return value


def check_grid(value, name):
    if value % MANUFACTURING_GRID:
        raise GonlayError(f"{name} of {value} nm is off the {MANUFACTURING_GRID} nm manufacturing grid")


@dataclass
class Row:
    """One multi-finger PCell whose fingers are wired as separate devices."""
    device: str
    finger_nm: int
    length_nm: int
    fingers: int
    x: int = 0
    y: int = 0
    stripes: list = field(default_factory=list)     # x centres of source and drain stripes
    gates: list = field(default_factory=list)       # (x0, x1) of each gate finger
    bbox: list = field(default_factory=list)
    activ_width: int = 0

    @property
    def params(self):
        return {"w": microns(self.finger_nm * self.fingers), "l": microns(self.length_nm), "ng": str(self.fingers)}

    @property
    def activ_top(self):
        return self.y + self.finger_nm

    def gate_centre(self, index):
        x0, x1 = self.gates[index]
        return (x0 + x1) // 2


def harvest_row(tech, template, row):
    """Stripe and gate positions of the row's PCell, checked against what was asked."""
    check_grid(row.finger_nm, "finger width")
    check_grid(row.length_nm, "gate length")
    if row.finger_nm < MIN_FINGER_NM:
        raise GonlayError(f"finger width {row.finger_nm} nm is below the {MIN_FINGER_NM} nm that the row's routing needs")
    params = row.params
    pins = template.pins(params)
    stripes = sorted((pin for name, pin in pins.items() if name.startswith("sd")), key=lambda pin: pin.xy[0][0])
    gates = sorted((pin for name, pin in pins.items() if name.startswith("g")), key=lambda pin: pin.xy[0][0])
    if len(stripes) != row.fingers + 1 or len(gates) != row.fingers:
        raise GonlayError(f"{row.device} PCell with {params} drew {len(stripes)} stripes and {len(gates)} gates, "
                          f"not {row.fingers + 1} and {row.fingers}")
    activ = template.harvested(params)["shapes"][tech.gds_key("Activ")]
    if len(activ) != 1 or activ[0][1] != 0 or activ[0][3] != row.finger_nm:
        raise GonlayError(f"{row.device} PCell drew its Activ at {activ}, not one box of height {row.finger_nm} at y = 0")
    row.activ_width = int(activ[0][2] - activ[0][0])
    row.stripes = [int(np.mean(pin.xy[:, 0])) for pin in stripes]
    row.gates = [(int(pin.xy[0][0]), int(pin.xy[1][0])) for pin in gates]
    box = template.bbox(params)
    row.bbox = [int(box[0][0]), int(box[0][1]), int(box[1][0]), int(box[1][1])]
    return row
