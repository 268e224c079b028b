# ----------------------------------------------------------------------------
# test_tgate.py  transmission gate generator
# ----------------------------------------------------------------------------
import json
import subprocess
import sys

import klayout.db as kdb
import pytest
import yaml

from conftest import CASES, ROOT, run_gonlay
from gonlay.errors import GonlayError
from gonlay.prim import tgate
from gonlay.tech import load

SIZING = CASES / "tgate" / "sizing.json"
SIZED = json.loads(SIZING.read_text())["devices"]["switches"]
ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)
TEXT_DATATYPE = 25

# the Makefile's commands for two of the switch cells
CELLS = {
    "tgate":    ["--w-ratio", "3.5", "--half-dummies"],
    "tgate_vg": ["--position", "s3", "--half-dummies"],
}


# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------
# 1.02 x 3.5 is 3.57, a tie between 3.56 and 3.58 that rounds to the sizing's 3.56
@pytest.mark.parametrize("ratio, wp_nm", [
    (3.5, 3560),
    (3.0, 3060),
    (2.0, 2040),
    (3.52, 3600),
    (3.48, 3540),
])
def test_ratio_sets_pmos_width(ratio, wp_nm):
    gate = tgate.plan(SIZING, w_ratio=ratio)
    assert (gate.wn_nm, gate.wp_nm, gate.length_nm) == (1020, wp_nm, 130)
    assert gate.kinds == ["nmos", "pmos"]


def test_ratio_applies_to_given_width():
    gate = tgate.plan(SIZING, w_ratio=2.5, w_um=2.0)
    assert (gate.wn_nm, gate.wp_nm) == (2000, 5000)


def test_sizing_pmos_without_ratio():
    gate = tgate.plan(SIZING)
    assert (gate.wn_nm, gate.wp_nm, gate.length_nm) == (1020, 3560, 130)
    assert gate.w_ratio == pytest.approx(3.56 / 1.02)


def test_given_width_keeps_sizing_ratio():
    gate = tgate.plan(SIZING, w_um=2.04, l_um=0.2)
    assert (gate.wn_nm, gate.wp_nm, gate.length_nm) == (2040, 7120, 200)


@pytest.mark.parametrize("position, cell, positions", [
    ("s1",    "tgate",    ["s1", "s2"]),
    ("s2",    "tgate",    ["s1", "s2"]),
    ("s3",    "tgate_vg", ["s3", "s4", "reset"]),
    ("s4",    "tgate_vg", ["s3", "s4", "reset"]),
    ("reset", "tgate_vg", ["s3", "s4", "reset"]),
])
def test_positions_served_per_cell(position, cell, positions):
    gate = tgate.plan(SIZING, position=position)
    assert gate.cell == cell and gate.position == position
    assert gate.positions == positions


def test_vg_side_gate_is_nmos_only():
    gate = tgate.plan(SIZING, position="s3", half_dummies=True)
    assert (gate.wn_nm, gate.wp_nm) == (740, 0)
    assert gate.kinds == ["nmos"]
    assert gate.rails == ["vdd"]


def phases(gate, kind):
    return [gate.gate_net(kind, letter) for letter in gate.letters()]


def widths(gate, kind):
    return [gate.device_width(kind, letter) for letter in gate.letters()]


def test_devices_and_phases():
    gate = tgate.plan(SIZING, half_dummies=True)
    assert gate.letters() == ["A", "S", "B"]
    assert [tgate.STRIPES[letter] for letter in gate.letters()] == [("a", "a"), ("a", "b"), ("b", "b")]
    assert phases(gate, "nmos") == ["clkb", "clk", "clkb"]
    assert phases(gate, "pmos") == ["clk", "clkb", "clk"]
    assert widths(gate, "nmos") == [510, 1020, 510]
    assert widths(gate, "pmos") == [1780, 3560, 1780]

    plain = tgate.plan(SIZING)
    assert plain.letters() == ["S"]
    assert phases(plain, "nmos") == ["clk"] and phases(plain, "pmos") == ["clkb"]


def test_ratio_that_rounds_pmos_away_refused():
    with pytest.raises(GonlayError, match="PMOS width"):
        tgate.plan(SIZING, w_ratio=0.005)


def test_cell_name_does_not_borrow_positions():
    gate = tgate.plan(SIZING, position="s1", cell="tgate_vg")
    assert "s3" not in gate.positions


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_netlist_devices_as_instances():
    text = tgate.netlist(tgate.plan(SIZING, w_ratio=3.5, half_dummies=True))
    lines = instances(text)
    assert sorted(lines) == ["xn", "xn_dummy_a", "xn_dummy_b", "xp", "xp_dummy_a", "xp_dummy_b"]
    assert sum(line.startswith("x") for line in text.splitlines()) == 6
    assert " m=" not in text
    assert all(parameters(fields)["ng"] == "1" for fields in lines.values())


def test_netlist_switch_units():
    lines = instances(tgate.netlist(tgate.plan(SIZING, w_ratio=3.5, half_dummies=True)))
    assert lines["xn"] == ["a", "clk", "b", "vss", "sg13_lv_nmos", "w=1.02u", "l=0.13u", "ng=1"]
    assert lines["xp"] == ["a", "clkb", "b", "vdd", "sg13_lv_pmos", "w=3.56u", "l=0.13u", "ng=1"]


def test_netlist_dummies_shorted_on_opposite_phase():
    lines = instances(tgate.netlist(tgate.plan(SIZING, w_ratio=3.5, half_dummies=True)))
    for kind, closes, opens, supply in (("n", "clk", "clkb", "vss"), ("p", "clkb", "clk", "vdd")):
        switch = float(parameters(lines[f"x{kind}"])["w"].rstrip("u"))
        assert lines[f"x{kind}"][1] == closes
        for side in ("a", "b"):
            drain, gate, source, bulk = lines[f"x{kind}_dummy_{side}"][:4]
            assert (drain, gate, source, bulk) == (side, opens, side, supply)
            dummy = float(parameters(lines[f"x{kind}_dummy_{side}"])["w"].rstrip("u"))
            assert dummy == pytest.approx(switch / 2, abs=1e-9)


def test_netlist_without_dummies():
    lines = instances(tgate.netlist(tgate.plan(SIZING)))
    assert sorted(lines) == ["xn", "xp"]


def test_netlist_ports():
    for position, cell in (("s1", "tgate"), ("s3", "tgate_vg")):
        text = tgate.netlist(tgate.plan(SIZING, position=position, half_dummies=True))
        assert f".subckt {cell} a b clk clkb vdd vss" in text
        assert text.rstrip().endswith(f".ends {cell}")
    vg = instances(tgate.netlist(tgate.plan(SIZING, position="s3", half_dummies=True)))
    assert {name: parameters(fields)["w"] for name, fields in vg.items()} == {
        "xn": "0.74u", "xn_dummy_a": "0.37u", "xn_dummy_b": "0.37u"}


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def build(folder, cache, *args, name="tgate", sizing=SIZING):
    output = folder / name
    result = run_gonlay(["prim", "tgate", "--sizing", str(sizing), "-o", str(output), "--cache", str(cache), *args])
    assert result.returncode == 0, result.stderr
    summary = json.loads(output.with_suffix(".json").read_text())
    return summary, output.with_suffix(".gds"), output.with_suffix(".spice").read_text()


@pytest.fixture(scope="module")
def cells(tmp_path_factory, template_cache):
    folder = tmp_path_factory.mktemp("tgate")
    return {cell: build(folder, template_cache, *args, name=cell) for cell, args in CELLS.items()}


def rule(script, gds, cell):
    return subprocess.run([sys.executable, str(ROOT / "rules" / script), str(gds), cell], capture_output=True,
                          text=True, check=False)


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout):
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == TEXT_DATATYPE:
            found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("script", ["ptap_ring.py", "ntap_ring.py"])
def test_ring_rules_pass(cells, cell, script):
    _, gds, _ = cells[cell]
    result = rule(script, gds, cell)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("cell, gates, pmos_gates", [("tgate", 6, 3), ("tgate_vg", 3, 0)])
def test_gate_count_and_nwell(cells, cell, gates, pmos_gates):
    summary, gds, _ = cells[cell]
    layout = read(gds)
    assert layout.top_cell().name == cell
    drawn = (region(layout, GATPOLY) & region(layout, ACTIV)).merged()
    nwell = region(layout, NWELL)
    assert drawn.count() == gates
    assert (drawn & nwell).merged().count() == pmos_gates
    if pmos_gates:
        ring = summary["guards"]["pmos"]["ring_um"]
        assert nwell.count() == 1 and nwell.bbox().left < ring[0] * 1000 and nwell.bbox().right > ring[2] * 1000
    else:
        assert nwell.is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_port_labels(cells, cell):
    summary, gds, _ = cells[cell]
    assert summary["ports"] == ["a", "b", "clk", "clkb", "vdd", "vss"]
    assert labels(read(gds)) == set(summary["ports"])


def test_summary_of_drawn_cells(cells):
    summary, _, _ = cells["tgate"]
    assert summary["devices"] == "ASB" and summary["stripes"] == [["a", "a"], ["a", "b"], ["b", "b"]]
    assert summary["device_w_um"] == {"nmos": [0.51, 1.02, 0.51], "pmos": [1.78, 3.56, 1.78]}
    assert summary["gates"] == {"nmos": ["clkb", "clk", "clkb"], "pmos": ["clk", "clkb", "clk"]}
    assert summary["rails"] == []
    assert summary["positions"] == ["s1", "s2"]
    vg, _, _ = cells["tgate_vg"]
    assert vg["device_w_um"] == {"nmos": [0.37, 0.74, 0.37]} and vg["rails"] == ["vdd"]
    assert vg["positions"] == ["s3", "s4", "reset"]


@pytest.mark.parametrize("cell, position", [("tgate", "s1"), ("tgate_vg", "s3")])
def test_switch_widths_match_sizing(cells, cell, position):
    _, _, spice = cells[cell]
    totals = {"sg13_lv_nmos": 0.0, "sg13_lv_pmos": 0.0}
    for name, fields in instances(spice).items():
        if "dummy" not in name:
            totals[fields[4]] += float(parameters(fields)["w"].rstrip("u"))
    assert totals["sg13_lv_nmos"] == pytest.approx(SIZED[position]["wn_um"], abs=1e-9)
    assert totals["sg13_lv_pmos"] == pytest.approx(SIZED[position]["wp_um"], abs=1e-9)


def test_cell_without_dummies(tmp_path, template_cache):
    summary, gds, spice = build(tmp_path, template_cache)
    assert summary["devices"] == "S" and summary["stripes"] == [["a", "b"]]
    layout = read(gds)
    assert (region(layout, GATPOLY) & region(layout, ACTIV)).merged().count() == 2
    assert "dummy" not in spice
    for script in ("ptap_ring.py", "ntap_ring.py"):
        result = rule(script, gds, "tgate")
        assert result.returncode == 0, result.stdout + result.stderr


# the kit's PCell draws no device narrower than 0.3 um, a half-width dummy included
@pytest.mark.parametrize("width, dummies", [(0.6, True), (0.3, False)])
def test_narrowest_switch_is_drawn(template_cache, width, dummies):
    gate = tgate.plan(SIZING, w_um=width, half_dummies=dummies)
    _, _, guards = tgate.draw(gate, load(), template_cache)
    assert sorted(guards) == ["nmos", "pmos"]


def test_equal_inputs_equal_bytes(cells, tmp_path, template_cache):
    _, first, _ = cells["tgate"]
    _, second, _ = build(tmp_path, template_cache, *CELLS["tgate"])
    assert first.read_bytes() == second.read_bytes()


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
BAD = yaml.safe_load((CASES / "tgate_bad_input.yaml").read_text())


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_input(tmp_path, case):
    output = tmp_path / "out" / "tgate"
    sizing = ROOT / case.get("sizing", "tests/cases/tgate/sizing.json")
    result = run_gonlay(["prim", "tgate", *case["args"], "--sizing", str(sizing), "-o", str(output),
                         "--cache", str(tmp_path / "cache")], env=case.get("env"))
    assert result.returncode != 0
    assert case["message"] in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
