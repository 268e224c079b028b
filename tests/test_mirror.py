# ----------------------------------------------------------------------------
# test_mirror.py  cascoded current mirror generator
# ----------------------------------------------------------------------------
import json
import subprocess
import sys

import klayout.db as kdb
import pytest
import yaml

from conftest import CASES, ROOT, run_gonlay
from gonlay.errors import GonlayError
from gonlay.prim import mirror
from gonlay.roles import centroid
from gonlay.tech import load

SIZING = CASES / "mirror" / "sizing.json"
NWELL = (31, 0)
BAD = yaml.safe_load((CASES / "mirror_bad_input.yaml").read_text())


def devices(plan):
    return {device.name: device.units for device in plan.devices}


def cascodes(plan):
    return {device.name: device.cascode_units for device in plan.devices}


def centred(order):
    centre = (len(order) - 1) / 2
    return all(abs(place - centre) < 1e-9 for place in mirror.centroids(order, set(order)).values())


# ----------------------------------------------------------------------------
# unit counts and orders
# ----------------------------------------------------------------------------
# the sizing's bias reference has 6 units, so a ratio scales from there
@pytest.mark.parametrize("ratio, counts", [
    ("1:1", {"reference": 6, "out1": 6}),
    ("1:3", {"reference": 6, "out1": 18}),
    ("2:3", {"reference": 6, "out1": 9}),
    ("1:2:2", {"reference": 6, "out1": 12, "out2": 12}),
    ("3:1", {"reference": 6, "out1": 2}),
])
def test_ratio_counts_and_centroids(ratio, counts):
    plan = mirror.plan(SIZING, ratio=ratio, cascode=True)
    assert devices(plan) == counts
    assert cascodes(plan) == counts
    assert len(plan.order) == sum(counts.values())
    assert centred(plan.order) and centred(plan.cascode_order)


def test_units_override():
    plan = mirror.plan(SIZING, ratio="2:1:1", units=4)
    assert devices(plan) == {"reference": 4, "out1": 2, "out2": 2}
    assert centred(plan.order)


def test_sizing_bias_mirror():
    plan = mirror.plan(SIZING, cascode=True)
    assert [(device.name, device.sized_as, device.units) for device in plan.devices] == [
        ("reference", "reference", 6), ("out1", "tail", 12), ("out2", "pmos_reference", 2),
        ("out3", "generator", 1)]
    assert plan.order == "TRTTPRTTRTGTRTTRPTTRT"
    assert plan.gate == "stacked" and plan.replica == 0
    assert plan.ports == ["ref", "out1", "out2", "out3", "mid1", "mid2", "mid3", "vss"]
    assert (plan.unit_nm, plan.length_nm) == (1530, 10000)
    assert (plan.cascode_unit_nm, plan.cascode_length_nm) == (310, 8000)


def test_sizing_folding_sources():
    plan = mirror.plan(SIZING, kind="pmos", cascode=True)
    assert devices(plan) == {"reference": 2, "out1": 8, "out2": 8}
    assert cascodes(plan) == {"reference": 2, "out1": 2, "out2": 2}
    assert plan.replica == 1 and plan.gate == "port"
    assert plan.cascode_order == "ABRVRBA"
    assert plan.ports == ["ref", "cg", "rep", "out1", "out2", "mid1", "mid2", "vdd"]
    assert centred(plan.order) and centred(plan.cascode_order)


def test_cascode_ratio_of_its_own():
    plan = mirror.plan(SIZING, kind="pmos", ratio="1:4:4", cascode=True, cascode_ratio="1:1:1", replica=1)
    assert devices(plan) == {"reference": 2, "out1": 8, "out2": 8}
    assert cascodes(plan) == {"reference": 2, "out1": 2, "out2": 2}
    assert plan.cascode_order.count(mirror.REPLICA) == 1 and centred(plan.cascode_order)


@pytest.mark.parametrize("order, message", [
    ("RRAAAA", "off the row's centre"),
    ("RAAAR", "not the unit counts"),
])
def test_order_refused(order, message):
    with pytest.raises(GonlayError, match=message):
        mirror.check_order(order, {"R": 2, "A": 4}, "mirror row")


# ----------------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------------
def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_netlist_stacked():
    plan = mirror.plan(SIZING, ratio="1:2", cascode=True, dummies=1)
    text = mirror.netlist(plan)
    assert ".subckt mirror ref out1 mid1 vss" in text
    lines = instances(text)
    assert sum(1 for line in lines if line[0].startswith("xreference_") and "cascode" not in line[0]) == 6
    assert sum(1 for line in lines if line[0].startswith("xout1_cascode_")) == 12
    assert ["xreference_0", "gate", "gate", "vss", "vss"] == lines[0][:5]
    assert ["ref", "ref", "gate", "vss"] == next(line for line in lines if line[0] == "xreference_cascode_0")[1:5]
    assert ["out1", "ref", "mid1", "vss"] == next(line for line in lines if line[0] == "xout1_cascode_0")[1:5]
    assert sum(1 for line in lines if "dummy" in line[0]) == 4
    assert "m=" not in text


def test_netlist_port_gate():
    plan = mirror.plan(SIZING, kind="pmos", cascode=True)
    lines = instances(mirror.netlist(plan))
    assert ["ref_mid", "ref", "vdd", "vdd"] == lines[0][1:5]
    assert ["ref", "cg", "ref_mid", "vdd"] == next(line for line in lines if line[0] == "xreference_cascode_0")[1:5]
    assert ["cg", "cg", "rep", "vdd"] == next(line for line in lines if line[0] == "xreplica_0")[1:5]


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def build(tmp_path, cache, *args, name="mirror"):
    output = tmp_path / name
    result = run_gonlay(["prim", "mirror", "--sizing", str(SIZING), "-o", str(output), "--cache", str(cache),
                         *args])
    assert result.returncode == 0, result.stderr
    return json.loads(output.with_suffix(".json").read_text()), output.with_suffix(".gds")


def rule(script, gds, cell):
    return subprocess.run([sys.executable, str(ROOT / "rules" / script), str(gds), cell], capture_output=True,
                          text=True, check=False)


@pytest.mark.parametrize("ratio", ["1:1", "1:3", "2:3", "1:2:2"])
def test_drawn_units_share_centroids(template_cache, ratio):
    plan = mirror.plan(SIZING, ratio=ratio, cascode=True, w_um=0.5, l_um=1, cascode_w_um=0.5, cascode_l_um=1)
    _, _, _, placed = mirror.draw(plan, load(), template_cache)
    for line, order in zip(placed, (plan.order, plan.cascode_order)):
        letters = [unit.letter for unit in line.units]
        assert "".join(letters) == mirror.DUMMY + order + mirror.DUMMY
        centre = (line.unit_x(0) + line.unit_x(len(letters) - 1)) / 2
        for letter in set(order):
            places = [line.unit_x(index) for index, value in enumerate(letters) if value == letter]
            assert sum(places) / len(places) == pytest.approx(centre, abs=1)


@pytest.mark.parametrize("kind, args, ports", [
    ("nmos", ["--ratio", "1:2", "--cascode"], ["ref", "out1", "mid1", "vss"]),
    ("pmos", ["--type", "pmos", "--ratio", "1:2", "--cascode", "--cascode-gate", "port", "--replica", "2"],
     ["ref", "cg", "rep", "out1", "mid1", "vdd"]),
])
def test_cell_passes_both_ring_rules(tmp_path, template_cache, kind, args, ports):
    small = ["--w", "0.5", "--l", "1", "--cascode-w", "0.5", "--cascode-l", "1"]
    summary, gds = build(tmp_path, template_cache, *args, *small, "--cell", "small")
    assert summary["ports"] == ports
    for script in ("ptap_ring.py", "ntap_ring.py"):
        result = rule(script, gds, "small")
        assert result.returncode == 0, result.stdout + result.stderr

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(10, 25)).each() if shape.is_text()}
    assert labels == set(ports)
    nwell = kdb.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    if kind == "pmos":
        outer = summary["ring_um"]
        assert nwell.count() == 1 and nwell.bbox().left < outer[0] * 1000
    else:
        assert nwell.is_empty()


def test_outputs_are_repeatable(tmp_path, template_cache):
    small = ["--ratio", "1:2", "--cascode", "--w", "0.5", "--l", "1", "--cascode-w", "0.5", "--cascode-l", "1"]
    _, first = build(tmp_path / "a", template_cache, *small)
    _, second = build(tmp_path / "b", template_cache, *small)
    assert first.read_bytes() == second.read_bytes()


# ----------------------------------------------------------------------------
# folded rows
# ----------------------------------------------------------------------------
def centred_2d(grid):
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    return all(centroid(grid, letter) == pytest.approx(centre, abs=1e-9) for letter in set("".join(grid)))


def test_bias_folds_into_three_rows_of_seven():
    plan = mirror.plan(SIZING, cascode=True, rows=3)
    for grid in (plan.grid, plan.cascode_grid):
        assert grid == ["TRTTPRT", "TRTGTRT", "TRPTTRT"]
        assert grid[2] == grid[0][::-1]
        assert grid[1][3] == "G"
        assert {letter: centroid(grid, letter) for letter in "RTPG"} == {letter: (1, 3) for letter in "RTPG"}


def test_one_row_is_the_unfolded_plan():
    plan = mirror.plan(SIZING, cascode=True, rows=1)
    assert plan == mirror.plan(SIZING, cascode=True)
    assert plan.grid == [plan.order] and plan.cascode_grid == [plan.cascode_order]


# one unit per row is the tallest fold; the one-unit generator takes the middle row
def test_fold_one_unit_per_row():
    plan = mirror.plan(SIZING, cascode=True, rows=21)
    assert "".join(plan.grid) == plan.order and plan.grid[10] == "G"
    assert centred_2d(plan.grid) and centred_2d(plan.cascode_grid)


@pytest.mark.parametrize("ratio, units, rows", [
    ("1:2", None, 3),
    ("2:1", None, 3),
    ("1:2", 2, 3),
    ("2:1", 4, 3),
    ("1:2:2", None, 5),
])
def test_ratio_folds_on_the_centre(ratio, units, rows):
    plan = mirror.plan(SIZING, ratio=ratio, units=units, cascode=True, rows=rows)
    assert len(plan.grid) == rows and len({len(line) for line in plan.grid}) == 1
    assert centred_2d(plan.grid) and centred_2d(plan.cascode_grid)


def test_netlist_folded():
    plan = mirror.plan(SIZING, ratio="1:2", cascode=True, rows=3)
    lines = instances(mirror.netlist(plan))
    assert sum(1 for line in lines if line[0].startswith("xdummy_")) == 6
    assert sum(1 for line in lines if line[0].startswith("xcascode_dummy_")) == 6
    assert len(lines) == 2 * 18 + 12


def test_fold_accepted():
    assert mirror.check_fold(["AABB", "BBAA"], {"A": 4, "B": 4}, "mirror row") == ["AABB", "BBAA"]


# one unit moved by one cell, in a row and across rows
@pytest.mark.parametrize("grid, counts, message", [
    (["ABAB", "BBAA"], {"A": 4, "B": 4}, "off the array's centre"),
    (["AABB", "BABA"], {"A": 4, "B": 4}, "off the array's centre"),
    (["AABA", "BBAB"], {"A": 4, "B": 4}, "off the array's centre"),
    (["ABBA", "AB"], {"A": 3, "B": 3}, "rows of unequal length"),
    (["ABBA", "BAAB"], {"A": 2, "B": 6}, "not the unit counts"),
    (["ABBA", "BAAB"], {"A": 6, "B": 2}, "not the unit counts"),
])
def test_fold_refused(grid, counts, message):
    with pytest.raises(GonlayError, match=message):
        mirror.check_fold(grid, counts, "mirror row")


def test_fold_of_two_odd_counts_refused():
    with pytest.raises(GonlayError, match="mirror row can't be folded: .* more than one odd count"):
        mirror.folded("ABRBA", {"R": 3, "A": 3, "B": 3}, 3, "mirror row")


# units and tracks of each kind of row on one pitch, so the drawn centroids meet too
@pytest.mark.parametrize("ratio, units", [("1:2", 2), ("2:1", 4), ("1:2", None)])
def test_drawn_fold_shares_centroids(template_cache, ratio, units):
    plan = mirror.plan(SIZING, ratio=ratio, units=units, cascode=True, rows=3, w_um=0.5, l_um=1,
                       cascode_w_um=0.5, cascode_l_um=1)
    _, _, _, placed = mirror.draw(plan, load(), template_cache)
    assert len(placed) == 6
    for cascode, grid in ((False, plan.grid), (True, plan.cascode_grid)):
        lines = [line for line in placed if line.cascode == cascode]
        assert ["".join(unit.letter for unit in line.units) for line in lines] == [
            mirror.DUMMY + order + mirror.DUMMY for order in grid]
        cells = {}
        for line in lines:
            for index, unit in enumerate(line.units):
                if not unit.dummy:
                    cells.setdefault(unit.letter, []).append((line.unit_x(index), line.gate_y))
        everything = [cell for found in cells.values() for cell in found]
        centre = [sum(axis) / len(everything) for axis in zip(*everything)]
        for letter, found in cells.items():
            assert [sum(axis) / len(found) for axis in zip(*found)] == pytest.approx(centre, abs=1), letter


def aspect(summary):
    left, bottom, right, top = summary["ring_um"]
    return (right - left) / (top - bottom)


def test_folded_bias_leaf(tmp_path, template_cache):
    flat, _ = build(tmp_path / "flat", template_cache, "--cascode", "--cell", "ota_bias", name="ota_bias")
    summary, gds = build(tmp_path, template_cache, "--cascode", "--rows", "3", "--cell", "ota_bias",
                         name="ota_bias")
    assert summary["fold_rows"] == 3
    assert summary["rows"] == {name: ["DTRTTPRTD", "DTRTGTRTD", "DTRPTTRTD"] for name in ("mirror", "cascode")}
    assert summary["centroid_cell"] == {name: {letter: [1, 3] for letter in "GPRT"}
                                        for name in ("mirror", "cascode")}
    assert "centroid_unit" not in summary and "fold_rows" not in flat
    for script in ("ptap_ring.py", "ntap_ring.py"):
        result = rule(script, gds, "ota_bias")
        assert result.returncode == 0, result.stdout + result.stderr
    assert aspect(summary) < 3, f"folded {aspect(summary):.2f}, unfolded {aspect(flat):.2f}"


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_input(tmp_path, case):
    output = tmp_path / "out" / "mirror"
    sizing = ROOT / case.get("sizing", "tests/cases/mirror/sizing.json")
    result = run_gonlay(["prim", "mirror", *case["args"], "--sizing", str(sizing), "-o", str(output),
                         "--cache", str(tmp_path / "cache")], env=case.get("env"))
    assert result.returncode != 0
    assert case["message"] in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


# ----------------------------------------------------------------------------
# short gates
# ----------------------------------------------------------------------------
# A cascode at the kit's least length brings its gate contact within Metal1
# spacing of the drain stripe, so that row runs its drains down.
def test_short_cascode_takes_its_drains_down(template_cache):
    plan = mirror.plan(SIZING, ratio="1:1", units=2, role="load", cascode=True, cascode_l_um=0.13)
    _, _, _, placed = mirror.draw(plan, load(), template_cache)
    assert [line.drains_up for line in placed] == [True, False]
    cascode = placed[1]
    assert set(cascode.below) >= {"ref", "out1"} and "out1" not in cascode.above
    assert cascode.above[0] == "ref"


def test_short_cascode_mirror_keeps_its_rings(tmp_path, template_cache):
    summary, gds = build(tmp_path, template_cache, "--ratio", "1:1", "--units", "2", "--role", "load", "--cascode",
                         "--cascode-l", "0.13")
    for script in ("ptap_ring.py", "ntap_ring.py"):
        result = rule(script, gds, summary["cell"])
        assert result.returncode == 0, result.stdout + result.stderr
