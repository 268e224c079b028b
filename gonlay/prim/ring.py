# ----------------------------------------------------------------------------
# ring.py  closed tap guard rings around a cell's devices
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from laygo2.object.physical import Rect

from ..errors import GonlayError
from .mos import microns
from .wiring import Wiring

# tap template, bar width and Metal1 loop; an ntap bar carries nBuLay, which
# must be 1 um wide
KINDS = {"ptap": ("ptap1", 780, "tap_ring"), "ntap": ("ntap1", 1000, "ntap_ring")}

CLEARANCE_NM = 1000     # from the ring's inner Activ edge to anything inside
NWELL_MARGIN_NM = 240   # NWell beyond an ntap ring, as the ntap1 PCell draws it
STEP = 10
CONT_SPACE_NM = 180     # Cnt.b


@dataclass
class Ring:
    kind: str
    left: int           # centre lines of the bars
    right: int
    bottom: int
    top: int

    @property
    def columns(self):
        return [self.left, self.right]

    @property
    def bar(self):
        return KINDS[self.kind][1]

    @property
    def track(self):
        return KINDS[self.kind][2]

    @property
    def outer(self):
        half = self.bar // 2
        return (self.left - half, self.bottom - half, self.right + half, self.top + half)

    @property
    def extent(self):
        """Outer edge of the ring and, for an ntap ring, of the NWell around it."""
        margin = NWELL_MARGIN_NM if self.kind == "ntap" else 0
        x0, y0, x1, y1 = self.outer
        return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def check_kind(kind):
    if kind not in KINDS:
        raise GonlayError(f"guard kind {kind!r} is unknown; gonlay draws {', '.join(sorted(KINDS))}")
    return kind


def _snap_down(value):
    return (value // STEP) * STEP


def _snap_up(value):
    return -((-value) // STEP) * STEP


def around(kind, inner):
    """Centre lines of a ring that keeps CLEARANCE_NM from the box inner = (x0, y0, x1, y1)."""
    check_kind(kind)
    x0, y0, x1, y1 = inner
    reach = CLEARANCE_NM + KINDS[kind][1] // 2
    return Ring(kind=kind, left=_snap_down(x0 - reach), right=_snap_up(x1 + reach),
                bottom=_snap_down(y0 - reach), top=_snap_up(y1 + reach))


def _contacts(tech, template, width, height):
    """Contact boxes of one tap bar, relative to its Activ."""
    shapes = template.harvested({"w": microns(width), "l": microns(height)})["shapes"]
    activ = shapes[tech.gds_key("Activ")][0]
    return [(x0 - activ[0], y0 - activ[1], x1 - activ[0], y1 - activ[1])
            for x0, y0, x1, y1 in shapes.get(tech.gds_key("Cont"), [])]


def fit_corners(tech, template, ring):
    """Raise the ring's top until the side bars' contacts keep Cnt.b from the top and bottom bars'.

    The PCell centres its contacts along a bar, so how near the last one comes
    to the bar's end depends on the bar's length.
    """
    bar = ring.bar
    across = _contacts(tech, template, ring.right - ring.left + bar, bar)
    lowest = min(box[1] for box in across)
    highest = bar - max(box[3] for box in across)
    for _ in range(100):
        height = ring.top - ring.bottom - bar
        along = _contacts(tech, template, bar, height)
        if (min(box[1] for box in along) + highest >= CONT_SPACE_NM
                and height - max(box[3] for box in along) + lowest >= CONT_SPACE_NM):
            return ring
        ring.top += STEP
    raise GonlayError(f"no ring height near {ring} keeps its corner contacts {CONT_SPACE_NM} nm apart")


def draw(design, tech, cache_dir, ring, net):
    """Four tap bars that butt at the corners, one closed Metal1 loop over them."""
    template = tech.pcell_template(KINDS[ring.kind][0], cache_dir)
    fit_corners(tech, template, ring)
    bar = ring.bar
    half = bar // 2
    width = ring.right - ring.left + bar
    height = ring.top - ring.bottom - bar
    if height <= 0:
        raise GonlayError(f"ring of {ring} is too short to close")
    bars = [
        ("bottom", ring.left - half, ring.bottom - half, width, bar),
        ("top", ring.left - half, ring.top - half, width, bar),
        ("left", ring.left - half, ring.bottom + half, bar, height),
        ("right", ring.right - half, ring.bottom + half, bar, height),
    ]
    grid = tech.placement_grid(f"{ring.kind}_ring", STEP, STEP)
    for name, x, y, bar_width, bar_height in bars:
        params = {"w": microns(bar_width), "l": microns(bar_height)}
        instance = template.generate(name=f"{ring.kind}_{name}", params=params)
        instance.params = {"pcell": params}
        design.place(inst=instance, grid=grid, mn=[x // STEP, y // STEP])
        if [int(value) for value in instance.xy] != [x, y]:
            raise GonlayError(f"ring bar {name} placed at {instance.xy}, not {(x, y)}")

    track = tech.grid(ring.track)
    loop = tech.routing_grid(f"{ring.kind}_loop", [(ring.left, track["width"]), (ring.right, track["width"])],
                             [(ring.bottom, track["width"]), (ring.top, track["width"])], "via1",
                             track["layer"], track["layer"])
    Wiring(design, loop).route([(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)], net)

    # one NWell over an ntap ring and everything inside it
    if ring.kind == "ntap":
        x0, y0, x1, y1 = ring.extent
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=["NWell", "drawing"]))
    return ring
