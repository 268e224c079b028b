# ----------------------------------------------------------------------------
# test_pair.py  interdigitated input pair generator
# ----------------------------------------------------------------------------
import json

import klayout.db as kdb
import pytest
import yaml

from conftest import CASES, ROOT, run_gonlay
from gonlay.errors import GonlayError
from gonlay.prim import pair

SIZING = CASES / "pair" / "sizing.json"
ACTIV, GATPOLY, PSD, VIA1 = (1, 0), (5, 0), (14, 0), (19, 0)
METAL2_TEXT = (10, 25)


def build(tmp_path, cache, *args, name="pair", sizing=SIZING):
    output = tmp_path / name
    result = run_gonlay(["prim", "pair", "--sizing", str(sizing), "-o", str(output), "--cache", str(cache), *args])
    assert result.returncode == 0, result.stderr
    summary = json.loads(output.with_suffix(".json").read_text())
    return summary, output.with_suffix(".gds"), output.with_suffix(".spice").read_text()


def region(layout, layer):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


# ----------------------------------------------------------------------------
# unit order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, units, order", [
    ("ABBA", 2, "ABBA"),
    ("ABBA", 4, "ABBAABBA"),
    ("ABAB", 4, "ABABBABA"),
    ("BAAB", 2, "BAAB"),
    ("AB", 2, "ABBA"),
])
def test_unit_order(pattern, units, order):
    assert pair.unit_order(pattern, units) == order


@pytest.mark.parametrize("pattern, units, message", [
    ("ABAB", 2, "must coincide"),
    ("ABBA", 3, "can't be drawn as ABBA"),
    ("ABB", 2, "centroids differ"),
    ("ABCA", 2, "unknown letters C"),
    ("", 2, "unknown letters"),
    ("AB", 3, "must coincide"),
])
def test_unit_order_refused(pattern, units, message):
    with pytest.raises(GonlayError, match=message):
        pair.unit_order(pattern, units)


def test_stripes_mirror_about_the_centre():
    planned = pair.plan(SIZING)
    assert planned.stripes == planned.stripes[::-1]
    assert planned.fingers == planned.fingers[::-1]
    assert planned.fingers == list("DAABBBBAAD")
    drains = [net for net in planned.stripes if net.startswith("drain")]
    assert drains.count("drain_a") == drains.count("drain_b") == 2


# ----------------------------------------------------------------------------
# drawn cell
# ----------------------------------------------------------------------------
def test_sizes_come_from_the_sizing(tmp_path, template_cache):
    summary, _, spice = build(tmp_path, template_cache)
    assert summary["order"] == "DABBAD"
    assert summary["unit_w_um"] == 3.53 and summary["finger_w_um"] == 1.765 and summary["l_um"] == 4.0
    assert summary["centroid_unit"]["A"] == summary["centroid_unit"]["B"]
    units = [line for line in spice.splitlines() if line.startswith(("xa_", "xb_"))]
    assert len(units) == 4
    assert all(line.endswith("sg13_lv_nmos w=3.53u l=4u ng=2") for line in units)
    assert ".subckt pair inp inn drain_a drain_b tail vss" in spice
    assert sum(line.startswith("xdummy_") for line in spice.splitlines()) == 2
    assert " m=" not in spice


def test_options_override_the_sizing(tmp_path, template_cache):
    summary, _, spice = build(tmp_path, template_cache, "--interdigitate", "ABAB", "--units", "4", "--w", "2",
                              "--l", "1", sizing=tmp_path / "absent.json")
    assert summary["order"] == "DABABBABAD"
    assert "w=2u l=1u ng=2" in spice
    assert summary["sizing"] == ""


def test_layout_fingers_ring_and_labels(tmp_path, template_cache):
    _, gds, _ = build(tmp_path, template_cache)
    layout = read(gds)
    activ, poly, psd = region(layout, ACTIV), region(layout, GATPOLY), region(layout, PSD)
    gates = (poly & (activ - psd)).merged()
    assert gates.count() == 10

    taps = (activ & psd).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 1 and taps.count() == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    assert (gates - hole).is_empty()

    top = layout.top_cell()
    texts = {shape.text.string for shape in top.shapes(layout.layer(*METAL2_TEXT)).each() if shape.is_text()}
    assert texts == set(pair.PORTS)


def test_vias_sit_on_grid_columns(tmp_path, template_cache):
    summary, gds, _ = build(tmp_path, template_cache)
    layout = read(gds)
    centres = {(box.left + box.right) // 2 for box in (polygon.bbox() for polygon in region(layout, VIA1).each())}
    activ, psd = region(layout, ACTIV), region(layout, PSD)
    metal1_stripes = region(layout, (8, 0)) & (activ - psd)
    stripe_centres = {(polygon.bbox().left + polygon.bbox().right) // 2 for polygon in metal1_stripes.each()}
    gate_centres = {(polygon.bbox().left + polygon.bbox().right) // 2
                    for polygon in (region(layout, GATPOLY) & (activ - psd)).each()}
    ring_columns = {round(value * 1000) for value in (summary["ring_um"][0], summary["ring_um"][2])}
    assert centres <= stripe_centres | gate_centres | ring_columns
    assert ring_columns <= centres


def test_equal_inputs_equal_bytes(tmp_path, template_cache):
    _, first, _ = build(tmp_path, template_cache, name="first")
    _, second, _ = build(tmp_path, template_cache, name="second")
    assert first.read_bytes() == second.read_bytes()


# ---- refused inputs, from tests/cases
BAD = yaml.safe_load((CASES / "pair_bad_input.yaml").read_text())


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_input(tmp_path, case):
    output = tmp_path / "out" / "pair"
    sizing = ROOT / case.get("sizing", "tests/cases/pair/sizing.json")
    result = run_gonlay(["prim", "pair", *case["args"], "--sizing", str(sizing), "-o", str(output),
                         "--cache", str(tmp_path / "cache")], env=case.get("env"))
    assert result.returncode != 0
    assert case["message"] in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
