# ----------------------------------------------------------------------------
# wiring.py  checked routes, vias and pins on a laygo2 RoutingGrid
# ----------------------------------------------------------------------------
from laygo2.object.physical import Pin, Rect

from ..errors import GonlayError


class Wiring:
    """Routes, vias and pins of one design on one routing grid, in grid indices."""

    def __init__(self, design, grid):
        self.design = design
        self.grid = grid

    def _check(self, point):
        column, row = point
        if not (0 <= column < self.grid.column_count and 0 <= row < self.grid.row_count):
            raise GonlayError(f"grid point {point} is outside routing grid {self.grid.name} "
                              f"({self.grid.column_count} columns, {self.grid.row_count} rows)")

    def route(self, points, net, vias=None, direction=None):
        for point in points:
            self._check(point)
        made = self.design.route(grid=self.grid, mn=[list(point) for point in points], direction=direction,
                                 via_tag=vias if vias is not None else [False] * len(points))
        for element in made if isinstance(made, list) else [made]:
            if isinstance(element, Rect):
                element.netname = net
        return made

    def via(self, point, net):
        self._check(point)
        made = self.design.via(grid=self.grid, mn=list(point), params={"netname": net})
        return made

    def pin(self, net, start, end, direction=None):
        self._check(start)
        self._check(end)
        if tuple(start) != tuple(end):
            return self.design.pin(name=net, grid=self.grid, mn=[list(start), list(end)], direction=direction,
                                   netname=net)

        # laygo2 gives a one-point pin no length along its track, so it takes the track's square
        column, row = start
        vertical = direction == "vertical" or (direction is None and self.grid.primary_grid == "vertical")
        width = self.grid.vwidth[column] if vertical else self.grid.hwidth[row]
        layer = self.grid.pin_vlayer[column] if vertical else self.grid.pin_hlayer[row]
        x, y = (int(value) for value in self.grid[column, row])
        half = int(width) // 2
        pin = Pin(xy=[[x - half, y - half], [x + half, y + half]], layer=list(layer), name=net, netname=net)
        self.design.append(pin)
        return pin


def cell_grids(design, tech, name, columns, rows_y, stripe, track):
    """Track and gate-contact grids of a MOS cell on shared columns, and each named track's row."""
    ordered_rows = sorted(rows_y.items(), key=lambda item: item[1])
    grid_rows = [(y, track["width"]) for _, y in ordered_rows]
    wiring = Wiring(design, tech.routing_grid(name, columns, grid_rows, "via1", stripe["layer"], track["layer"]))
    contacts = Wiring(design, tech.routing_grid("gate", columns, grid_rows, "gate", stripe["layer"], "GatPoly"))
    return wiring, contacts, {track_name: index for index, (track_name, _) in enumerate(ordered_rows)}
