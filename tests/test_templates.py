# ----------------------------------------------------------------------------
# test_templates.py  MOS and tap templates, routing grids and rows
# ----------------------------------------------------------------------------
import json

import pytest

from conftest import BUILD
from gonlay.errors import GonlayError
from gonlay.klayout import run
from gonlay.prim import mos
from gonlay.tech import load


# ----------------------------------------------------------------------------
# harvest
# ----------------------------------------------------------------------------
# The other tests start from make's harvest, so each PCell is harvested again
# here into an empty cache and must give make's file byte for byte.
@pytest.mark.parametrize("pcell", ["nmos", "pmos", "ptap1", "ntap1", "cmim"])
def test_fresh_harvest_repeats_the_built_one(tmp_path, pcell):
    found = sorted((BUILD / "templates").glob(f"{pcell}-*.json"))
    if not found:
        pytest.fail(f"no {pcell} template under build/templates; make build harvests them")
    params = json.loads(found[0].read_text())["key"]["params"]
    data = run.harvest(load(), pcell, params, tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == [found[0].name]
    assert (tmp_path / found[0].name).read_bytes() == found[0].read_bytes()
    assert data["shapes"] and data["key"]["params"] == params


# ----------------------------------------------------------------------------
# templates
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_mos_template_stripes(template_cache, device):
    template = load().pcell_template(device, template_cache)
    pins = template.pins({"w": "2u", "l": "0.13u", "ng": "2"})
    stripes = sorted((name for name in pins if name.startswith("sd")))
    gates = sorted((name for name in pins if name.startswith("g")))
    assert stripes == ["sd0", "sd1", "sd2"] and gates == ["g0", "g1"]

    # stripes alternate with gates from left to right
    centre = {name: (pin.xy[0][0] + pin.xy[1][0]) / 2 for name, pin in pins.items()}
    assert centre["sd0"] < centre["g0"] < centre["sd1"] < centre["g1"] < centre["sd2"]
    assert pins["g0"].layer[0] == "GatPoly" and pins["sd0"].layer[0] == "Metal1"


@pytest.mark.parametrize("tap", ["ptap1", "ntap1"])
def test_tap_template_has_one_pin(template_cache, tap):
    template = load().pcell_template(tap, template_cache)
    pins = template.pins({"w": "1u", "l": "3u"})
    assert list(pins) == ["tap"] and pins["tap"].layer[0] == "Metal1"


def test_row_reads_stripes_and_gates(template_cache):
    tech = load()
    row = mos.Row(device="nmos", finger_nm=1765, length_nm=4000, fingers=10)
    mos.harvest_row(tech, tech.pcell_template("nmos", template_cache), row)
    assert len(row.stripes) == 11 and len(row.gates) == 10
    assert all(x1 - x0 == 4000 for x0, x1 in row.gates)
    assert row.stripes == sorted(row.stripes)


@pytest.mark.parametrize("finger, length, message", [
    (255, 4000, "below the 260 nm"),
    (1763, 4000, "off the 5 nm manufacturing grid"),
    (1765, 4003, "off the 5 nm manufacturing grid"),
])
def test_row_refuses(template_cache, finger, length, message):
    tech = load()
    row = mos.Row(device="nmos", finger_nm=finger, length_nm=length, fingers=2)
    with pytest.raises(GonlayError, match=message):
        mos.harvest_row(tech, tech.pcell_template("nmos", template_cache), row)


def test_routing_grid_places_tracks_at_their_centres():
    grid = load().routing_grid("probe", [(150, 290), (2245, 290), (4530, 500)], [(-1200, 300), (0, 300), (600, 300)],
                               "via1", "Metal1", "Metal2")
    assert list(grid[0, 0]) == [150, -1200]
    assert list(grid[2, 2]) == [4530, 600]
    assert (grid.column_count, grid.row_count) == (3, 3)


@pytest.mark.parametrize("columns", [[(500, 290), (100, 290)], [(100, 290), (100, 290)], []])
def test_routing_grid_refuses_unordered_tracks(columns):
    with pytest.raises(GonlayError, match="distinct and ascending"):
        load().routing_grid("probe", columns, [(0, 300)], "via1", "Metal1", "Metal2")


@pytest.mark.parametrize("point", [(3, 0), (0, 3), (-1, 0)])
def test_wiring_refuses_a_point_off_the_grid(point):
    from laygo2.object.database import Design

    from gonlay.prim.wiring import Wiring

    grid = load().routing_grid("probe", [(0, 290), (600, 290), (1200, 290)], [(0, 300), (600, 300), (1200, 300)],
                               "via1", "Metal1", "Metal2")
    wiring = Wiring(Design(name="probe", libname="gonlay"), grid)
    with pytest.raises(GonlayError, match="outside routing grid probe"):
        wiring.route([(0, 0), point], "net")
    wiring.route([(0, 0), (2, 0)], "net")
