# ----------------------------------------------------------------------------
# test_capcc.py  capacitor array generator
# ----------------------------------------------------------------------------
import json

import klayout.db as kdb
import pytest
import yaml

from conftest import CASES, run_gonlay
from gonlay import roles
from gonlay.errors import GonlayError
from gonlay.prim import capcc

MIM = (36, 0)


def build(tmp_path, cache, ratio, units=None, ring=True, name="cap"):
    args = ["prim", "capcc", "--ratio", ratio, "-o", str(tmp_path / name), "--cache", str(cache)]
    if units is not None:
        args += ["--units", str(units)]
    if ring:
        args.append("--dummy-ring")
    result = run_gonlay(args)
    assert result.returncode == 0, result.stderr
    summary = json.loads((tmp_path / f"{name}.json").read_text())
    return summary, tmp_path / f"{name}.gds", (tmp_path / f"{name}.spice").read_text()


def mim_origins(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM)))
    return sorted((poly.bbox().left, poly.bbox().bottom) for poly in region.merged().each())


def centroid_of(placements, kind):
    cells = [(p["x"], p["y"]) for p in placements if p["kind"] == kind]
    return (sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells))


# ---- drawn arrays
@pytest.mark.parametrize("ratio, counts", [("1:1", (4, 4)), ("1:2", (4, 8)), ("2:3", (4, 6))])
def test_counts_and_centroids(tmp_path, template_cache, ratio, counts):
    summary, gds, text = build(tmp_path, template_cache, ratio)
    assert (summary["units"]["c1"], summary["units"]["c2"]) == counts

    # every unit drawn where the summary says, and every unit in the netlist
    placements = summary["placements"]
    assert mim_origins(gds) == sorted((p["x"], p["y"]) for p in placements)
    assert sum(1 for line in text.splitlines() if line.startswith("xc1_")) == counts[0]
    assert sum(1 for line in text.splitlines() if line.startswith("xc2_")) == counts[1]
    assert " m=" not in text

    c1, c2 = centroid_of(placements, "A"), centroid_of(placements, "B")
    assert c1 == pytest.approx(c2, abs=1e-6)
    xs = [p["x"] for p in placements]
    ys = [p["y"] for p in placements]
    assert c1 == pytest.approx(((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2), abs=1e-6)


def test_ring_surrounds_core(tmp_path, template_cache):
    summary, _, text = build(tmp_path, template_cache, "1:1")
    pattern = summary["pattern"]
    assert set(pattern[0]) == set(pattern[-1]) == {"D"}
    assert all(row[0] == row[-1] == "D" for row in pattern)
    assert summary["units"]["dummies"] == 16
    assert all(line.split()[1:3] == ["vss", "vss"] for line in text.splitlines() if line.startswith("xdummy_"))


def test_unit_value(tmp_path, template_cache):
    summary, _, _ = build(tmp_path, template_cache, "1:1")
    # 1.5 fF/um2 x 12.86^2 + 0.04 fF/um x 4 x 12.86 = 250.13 fF, by hand
    assert summary["unit_side_um"] == pytest.approx(12.86)
    assert summary["c1_f"] == pytest.approx(1.0005e-12, rel=1e-4)


def test_equal_inputs_equal_bytes(tmp_path, template_cache):
    _, first, _ = build(tmp_path, template_cache, "1:1", name="first")
    _, second, _ = build(tmp_path, template_cache, "1:1", name="second")
    assert first.read_bytes() == second.read_bytes()


def test_no_ring_has_no_vss(tmp_path, template_cache):
    summary, _, text = build(tmp_path, template_cache, "1:1", ring=False)
    assert summary["units"]["dummies"] == 0
    assert ".subckt cap_cc c1_top c1_bottom c2_top c2_bottom\n" in text


# ---- wiring on routing grids
@pytest.mark.parametrize("ratio, units, ring", [("1:1", 2, True), ("1:2", 1, False)], ids=["ring", "one_row"])
def test_wiring_on_grids(template_cache, ratio, units, ring):
    from gonlay.tech import load

    array = capcc.plan(ratio, units, units * 250e-15, ring)
    _, design, grids = capcc.draw(array, load(), template_cache)
    tracks = {"TopMetal2": (grids["top"], "rows"), "TopMetal1": (grids["top"], "columns"),
              "Metal4": (grids["bottom"], "rows"), "Metal3": (grids["bottom"], "columns"),
              "Metal5": (grids["bottom_tab"], "columns")}

    def widths(grid, axis):
        centres, sizes = (grid.hgrid, grid.hwidth) if axis == "rows" else (grid.vgrid, grid.vwidth)
        return {int(centre): int(size) for centre, size in zip(centres.elements, sizes.elements)}

    # every track, tab and trunk centred on its grid line, as wide as that line
    seen = set()
    for rect in design.rects.values():
        layer = rect.layer[0]
        if rect.netname == "vss" or layer not in tracks:
            continue
        grid, axis = tracks[layer]
        (x0, y0), (x1, y1) = rect.xy.tolist()
        if axis == "rows":
            assert y0 == y1 and 2 * rect.vextension == widths(grid, axis)[y0], (layer, rect.xy)
        else:
            assert x0 == x1 and 2 * rect.hextension == widths(grid, axis)[x0], (layer, rect.xy)
        seen.add(layer)
    assert seen == set(tracks)
    assert sorted(design.pins) == sorted(array.ports)


# ---- patterns
@pytest.mark.parametrize("counts", [(4, 4), (2, 3), (3, 2), (6, 9), (1, 2), (8, 16), (5, 4)])
def test_pattern_centroids(counts):
    grid = roles.pattern(*counts)
    assert sum(row.count("A") for row in grid) == counts[0]
    assert sum(row.count("B") for row in grid) == counts[1]
    assert roles.centroid(grid, "A") == pytest.approx(roles.centroid(grid, "B"))


def test_one_to_one_interleaves():
    assert ["".join(row) for row in roles.pattern(4, 4)] == ["ABAB", "BABA"]


@pytest.mark.parametrize("text, expected", [("1:1", (1, 1)), (" 2 : 3 ", (2, 3)), ("10:1", (10, 1))])
def test_ratio_parsing(text, expected):
    assert roles.parse_ratio(text) == expected


@pytest.mark.parametrize("text", ["0:1", "1:0", "1-1", "1:1:1", "a:b", "-1:2", "1.5:2", ""])
def test_ratio_refused(text):
    with pytest.raises(GonlayError):
        roles.parse_ratio(text)


def test_unit_gap_below_rule_refused(template_cache):
    from gonlay.tech import load

    array = capcc.plan("1:1", 4, 1e-12, True, unit_gap_nm=590)
    with pytest.raises(GonlayError, match="Mn.f"):
        capcc.draw(array, load(), template_cache)


# ---- refused inputs, from tests/cases
BAD = yaml.safe_load((CASES / "capcc_bad_input.yaml").read_text())


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_input(tmp_path, case):
    output = tmp_path / "out" / "cap"
    result = run_gonlay(["prim", "capcc", *case["args"], "-o", str(output), "--cache", str(tmp_path / "cache")],
                        env=case.get("env"))
    assert result.returncode != 0
    assert case["message"] in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
