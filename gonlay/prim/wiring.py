# ----------------------------------------------------------------------------
# wiring.py  checked routes, vias and pins on a laygo2 RoutingGrid
# ----------------------------------------------------------------------------
from laygo2.object.physical import Rect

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

    def route(self, points, net, vias=None):
        for point in points:
            self._check(point)
        made = self.design.route(grid=self.grid, mn=[list(point) for point in points],
                                 via_tag=vias if vias is not None else [False] * len(points))
        for element in made if isinstance(made, list) else [made]:
            if isinstance(element, Rect):
                element.netname = net
        return made

    def via(self, point, net):
        self._check(point)
        made = self.design.via(grid=self.grid, mn=list(point), params={"netname": net})
        return made

    def pin(self, net, start, end):
        self._check(start)
        self._check(end)
        return self.design.pin(name=net, grid=self.grid, mn=[list(start), list(end)], netname=net)
