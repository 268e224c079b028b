# ----------------------------------------------------------------------------
# test_sim_extracted.py  switch predictions against extracted signoff values
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from gonlay.errors import GonlayError
from gonlay.sim import extracted

CASE = CASES / "sim_extracted"
VALUES = CASE / "values.csv"
SIZING = CASE / "integrator.json"
CONFIG = CASE / "prims.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # include paths of the configuration count from the project root
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def lines():
    return VALUES.read_text().splitlines()


def without(*prefixes):
    return [line for line in lines() if not line.startswith(prefixes)]


def replaced(row, where, value, netlist="layout"):
    prefix, suffix = f"{row},{where},", f",{netlist}"
    found = [line for line in lines() if line.startswith(prefix) and line.endswith(suffix)]
    assert len(found) == 1, (row, where, netlist)
    unit = found[0][len(prefix):-len(suffix)].split(",")[1]
    return [f"{prefix}{value},{unit}{suffix}" if line == found[0] else line for line in lines()]


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text if isinstance(text, str) else "\n".join(text) + "\n")
    return path


def sizing_file(tmp_path, edit):
    data = json.loads(SIZING.read_text())
    edit(data["switches"]["predictions"])
    path = tmp_path / "integrator.json"
    path.write_text(json.dumps(data))
    return path


def prediction(name, point, predicted=4.0, tolerance=0.4, unit="kohm"):
    return {"name": name, "point": point, "unit": unit, "predicted": predicted, "tolerance": tolerance,
            "measured": predicted, "inside": True}


def outcome(values=VALUES, sizing=SIZING, config=CONFIG):
    switches, _ = extracted.read_sizing(sizing)
    found, skipped = extracted.match(switches, extracted.read_config(config, ROOT),
                                     extracted.read_values(values))
    return ({(entry.switch.prediction.name, entry.switch.prediction.point): entry for entry in found},
            {(entry.switch.prediction.name, entry.switch.prediction.point): entry.reason for entry in skipped})


def command(tmp_path, capsys, values=VALUES, sizing=SIZING, config=CONFIG):
    output = tmp_path / "out" / "switches.txt"
    code = extracted.main(["--values", str(values), "--sizing", str(sizing), "--config", str(config),
                           "--output", str(output)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err, output


def table_line(text, name, point):
    found = [line for line in text.splitlines() if line.startswith(f"{name} ") and f" {point} " in line]
    assert len(found) == 1, (name, point)
    return found[0]


def section(text, heading):
    block = text.split(heading, 1)[1].split("\n\n", 1)[0]
    return block.splitlines()[1:]


# ----------------------------------------------------------------------------
# the cases as given
# ----------------------------------------------------------------------------
def test_report_of_the_cases(tmp_path, capsys):
    code, out, err, output = command(tmp_path, capsys)
    assert code == 0, err
    assert output.read_text() == out

    line = table_line(out, "ron_peak_kohm", "tgate, tt 27C 1.2V")
    assert line.split() == ["ron_peak_kohm", "tgate,", "tt", "27C", "1.2V", "tgate_ron_peak", "typ",
                            "temp=27", "kohm", "4", "3.95", "4.1", "0.4", "+0.1", "inside"]
    assert "Outside their tolerance (0 of 12)" in out
    assert section(out, "Outside their tolerance") == ["  none"]
    assert section(out, "Not compared (3)") == [
        f"  {name} at tgate, ff 85C 1.08V: ff at 1.08 V is not a signoff corner "
        f"(typ tt 1.2 V, slow ss 1.08 V, fast ff 1.32 V)"
        for name in ("ron_peak_kohm", "pedestal_mv", "droop_mv")]
    assert "2 predictions of other cells" in out


def test_crlf_lines(tmp_path):
    # signoff writes values.csv with the csv module's own CRLF line ends
    values = tmp_path / "values.csv"
    values.write_bytes(VALUES.read_bytes().replace(b"\n", b"\r\n"))
    found, _ = outcome(values=values)
    assert found[("ron_peak_kohm", "tgate, tt 27C 1.2V")].value.value == 4.1
    assert len(found) == 12


def test_every_corner_maps(tmp_path):
    def add(entries):
        entries.append(prediction("ron_peak_kohm", "tgate, ff 85C 1.32V", 1.4, 0.14))

    found, skipped = outcome(sizing=sizing_file(tmp_path, add))
    assert {key: entry.value.where for key, entry in found.items() if key[0] == "ron_peak_kohm"} == {
        ("ron_peak_kohm", "tgate, tt 27C 1.2V"):   "typ temp=27",
        ("ron_peak_kohm", "tgate, ss -40C 1.08V"): "slow temp=-40",
        ("ron_peak_kohm", "tgate, ff 85C 1.32V"):  "fast temp=85",
    }
    assert found[("ron_peak_kohm", "tgate, ff 85C 1.32V")].value.value == 1.37
    assert ("ron_peak_kohm", "tgate, ff 85C 1.08V") in skipped


# ----------------------------------------------------------------------------
# tolerance bands
# ----------------------------------------------------------------------------
# tgate ron_peak at tt is 4.0 +- 0.4 kohm, tgate_vg pedestal at ss 0.0047 +- 0.019 mV
@pytest.mark.parametrize("name, point, row, where, value, inside", [
    ("ron_peak_kohm", "tgate, tt 27C 1.2V",      "tgate_ron_peak",          "typ temp=27",   4.399,   True),
    ("ron_peak_kohm", "tgate, tt 27C 1.2V",      "tgate_ron_peak",          "typ temp=27",   4.401,   False),
    ("ron_peak_kohm", "tgate, tt 27C 1.2V",      "tgate_ron_peak",          "typ temp=27",   3.601,   True),
    ("ron_peak_kohm", "tgate, tt 27C 1.2V",      "tgate_ron_peak",          "typ temp=27",   3.599,   False),
    ("pedestal_mv",   "tgate_vg, ss -40C 1.08V", "tgate_vg_pedestal_share", "slow temp=-40", 0.0236,  True),
    ("pedestal_mv",   "tgate_vg, ss -40C 1.08V", "tgate_vg_pedestal_share", "slow temp=-40", 0.0238,  False),
    ("pedestal_mv",   "tgate_vg, ss -40C 1.08V", "tgate_vg_pedestal_share", "slow temp=-40", -0.0142, True),
    ("pedestal_mv",   "tgate_vg, ss -40C 1.08V", "tgate_vg_pedestal_share", "slow temp=-40", -0.0144, False),
])
def test_band(tmp_path, capsys, name, point, row, where, value, inside):
    values = values_file(tmp_path, replaced(row, where, value))
    code, out, err, output = command(tmp_path, capsys, values=values)
    assert code == 0, err
    assert output.read_text() == out
    assert table_line(out, name, point).endswith(" inside" if inside else " OUTSIDE")

    listed = section(out, "Outside their tolerance")
    if inside:
        assert listed == ["  none"]
    else:
        assert len(listed) == 1 and listed[0].startswith(f"  {name} at {point}: extracted {value:.4g} ")
        assert f"in {row} at {where}" in listed[0]


# ----------------------------------------------------------------------------
# which value is taken
# ----------------------------------------------------------------------------
def test_schematic_value_is_not_taken():
    # the schematic line stands ahead of the layout line at tt and after it at ss
    found, _ = outcome()
    assert found[("ron_peak_kohm", "tgate, tt 27C 1.2V")].value.value == 4.1
    assert found[("ron_peak_kohm", "tgate, ss -40C 1.08V")].value.value == 91.0
    assert found[("droop_mv", "tgate_vg, ss -40C 1.08V")].value.value == -0.00004


def test_schematic_only_row_is_refused(tmp_path):
    values = values_file(tmp_path, without("tgate_vg_droop,slow temp=-40,-0.00004"))
    with pytest.raises(GonlayError, match=r"no extracted \(layout\) value .*droop_mv at tgate_vg, ss -40C 1\.08V: "
                                          r"row tgate_vg_droop at slow temp=-40 \(only other netlists' values\)"):
        outcome(values=values)


def test_mismatch_row_is_not_taken(tmp_path):
    found, _ = outcome()
    assert found[("pedestal_mv", "tgate, tt 27C 1.2V")].value.value == 0.021

    values = values_file(tmp_path, without("tgate_pedestal,typ temp=27", "tgate_pedestal_share,typ temp=27"))
    with pytest.raises(GonlayError, match=r"pedestal_mv at tgate, tt 27C 1\.2V: "
                                          r"row tgate_pedestal_share or tgate_pedestal at typ temp=27"):
        outcome(values=values)


def test_run_at_other_settings_is_not_taken(tmp_path):
    values = values_file(tmp_path, [*lines(), "tgate_droop,typ temp=27 vdd=1.0,0.9,mV,layout"])
    found, _ = outcome(values=values)
    assert found[("droop_mv", "tgate, tt 27C 1.2V")].value.value == -0.0058


@pytest.mark.parametrize("text, parsed", [
    ("slow temp=-40",                        ("slow", {"temp": -40.0}, "")),
    ("typ temp=27, sigma of 40 samples",     ("typ", {"temp": 27.0}, "sigma of 40 samples")),
    ("typ temp=27 vdd=1.0",                  ("typ", {"temp": 27.0, "vdd": "1.0"}, "")),
    ("typ",                                  ("typ", {}, "")),
])
def test_where(text, parsed):
    assert extracted.parse_where(text) == parsed


@pytest.mark.parametrize("text", ["", "temp=27", "typ temp", "typ temp=27 temp=85", "typ temp=inf",
                                  "typ temp=27, "])
def test_garbled_where(text):
    with pytest.raises(ValueError):
        extracted.parse_where(text)


@pytest.mark.parametrize("dropped, taken", [
    ("tgate_pedestal,",       "tgate_pedestal_share"),
    ("tgate_pedestal_share,", "tgate_pedestal"),
])
def test_either_row_of_one_figure(tmp_path, dropped, taken):
    found, _ = outcome(values=values_file(tmp_path, without(dropped)))
    for point in ("tgate, tt 27C 1.2V", "tgate, ss -40C 1.08V"):
        assert found[("pedestal_mv", point)].value.row == taken


# ----------------------------------------------------------------------------
# points that are not compared
# ----------------------------------------------------------------------------
def test_temperature_not_run(tmp_path):
    def add(entries):
        entries.append(prediction("ron_peak_kohm", "tgate, tt 50C 1.2V"))

    found, skipped = outcome(sizing=sizing_file(tmp_path, add))
    assert ("ron_peak_kohm", "tgate, tt 50C 1.2V") not in found
    assert skipped[("ron_peak_kohm", "tgate, tt 50C 1.2V")] == \
        "row tgate_ron_peak is run at -40, 27, 85 C, not at 50 C"


def test_figure_without_row(tmp_path):
    def add(entries):
        entries.append(prediction("ron_vcm_kohm", "tgate, tt 27C 1.2V"))

    found, skipped = outcome(sizing=sizing_file(tmp_path, add))
    assert ("ron_vcm_kohm", "tgate, tt 27C 1.2V") not in found
    assert skipped[("ron_vcm_kohm", "tgate, tt 27C 1.2V")] == \
        "no row holds ron_vcm_kohm of tgate, so signoff does not simulate it"


@pytest.mark.parametrize("vdd, mapped", [("1.0800009", True), ("1.0800011", False),
                                         ("1.0799991", True), ("1.0799989", False)])
def test_supply_match(tmp_path, vdd, mapped):
    point = f"tgate, ss -40C {vdd}V"

    def add(entries):
        entries.append(prediction("ron_peak_kohm", point, 90.0, 9.0))

    found, skipped = outcome(sizing=sizing_file(tmp_path, add))
    assert ((("ron_peak_kohm", point) in found), (("ron_peak_kohm", point) in skipped)) == (mapped, not mapped)


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
def _values(text):
    return lambda tmp_path: {"values": values_file(tmp_path, text)}


def _sizing(edit):
    return lambda tmp_path: {"sizing": sizing_file(tmp_path, edit)}


def _sizing_text(text):
    def build(tmp_path):
        path = tmp_path / "integrator.json"
        path.write_text(text)
        return {"sizing": path}
    return build


def _config(text):
    def build(tmp_path):
        path = tmp_path / "prims.toml"
        path.write_text(text.replace("{self}", str(path)))
        return {"config": path}
    return build


def _binary(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where,value,unit,netlist\n\xff\xfe\x00garbage\n")
    return {"values": path}


def _only_others(entries):
    entries[:] = [entry for entry in entries if entry["name"] in ("delta_mv", "ota_input_pa")]


def _off_corner_only(entries):
    entries[:] = [entry for entry in entries if entry["point"].endswith("ff 85C 1.08V")]


def _set(index, key, value):
    def edit(entries):
        entries[index][key] = value
    return edit


NEXT = f"line {len(lines()) + 1}"
CONFIG_TEXT = CONFIG.read_text()

REFUSALS = {
    "values_missing":     (lambda tmp_path: {"values": tmp_path / "none.csv"}, "none.csv not found"),
    "values_folder":      (lambda tmp_path: {"values": tmp_path}, "cannot be read"),
    "values_not_text":    (_binary, "cannot be read"),
    "values_empty":       (_values(""), "an empty file"),
    "header_short":       (_values(["row,where,value,unit", *lines()[1:]]), "not the header"),
    "header_renamed":     (_values(["row,corner,value,unit,netlist", *lines()[1:]]), "not the header"),
    "four_fields":        (_values([*lines(), "tgate_droop,typ temp=85,0.001,mV"]), f"{NEXT} does not parse"),
    "six_fields":         (_values([*lines(), "tgate_droop,typ temp=85,0.001,mV,layout,x"]), f"{NEXT} does not parse"),
    "blank_line":         (_values([*lines()[:5], "", *lines()[5:]]), "line 6 does not parse"),
    "no_netlist":         (_values([*lines(), "tgate_droop,typ temp=85,0.001,mV,"]), f"{NEXT} does not parse"),
    "open_quote":         (_values([*lines(), 'tgate_droop,"typ temp=85,0.001,mV,layout']), "cannot be read"),
    "where_no_corner":    (_values([*lines(), "tgate_droop,temp=85,0.001,mV,layout"]), "not 'CORNER KEY=VALUE"),
    "where_bare_word":    (_values([*lines(), "tgate_droop,typ temp,0.001,mV,layout"]), "not one KEY=VALUE"),
    "where_bad_temp":     (_values([*lines(), "tgate_droop,typ temp=hot,0.001,mV,layout"]), "not a number"),
    "value_word":         (_values([*lines(), "tgate_droop,typ temp=85,small,mV,layout"]), "not a finite number"),
    "value_empty":        (_values([*lines(), "tgate_droop,typ temp=85,,mV,layout"]), "not a finite number"),
    "value_nan":          (_values([*lines(), "tgate_droop,typ temp=85,nan,mV,layout"]), "not a finite number"),
    "value_twice":        (_values([*lines(), "tgate_droop,typ temp=27,-0.0058,mV,layout"]), "given twice"),
    "wrong_unit":         (_values([line.replace("-0.0058,mV", "-0.0058,V") for line in lines()]),
                           "row tgate_droop is in 'V'"),
    "statistic_only":     (_values([*without("tgate_droop,typ temp=27"),
                                    'tgate_droop,"typ temp=27, mean of 40 samples",-0.0058,mV,layout']),
                           r"droop_mv at tgate, tt 27C 1\.2V: row tgate_droop at typ temp=27$"),
    "layout_missing":     (_values(without("tgate_droop,typ temp=27")),
                           r"droop_mv at tgate, tt 27C 1\.2V: row tgate_droop at typ temp=27$"),
    "schematic_only":     (_values([line.replace("-0.0015,mV,layout", "-0.0015,mV,schematic") for line in lines()]),
                           r"row tgate_droop at slow temp=-40 \(only other netlists' values\)"),
    "sizing_missing":     (lambda tmp_path: {"sizing": tmp_path / "none.json"}, "none.json not found"),
    "sizing_garbled":     (_sizing_text('{"switches": {"predictions": ['), "cannot be read"),
    "sizing_no_switches": (_sizing_text('{"predictions": []}'), "no list switches.predictions"),
    "sizing_empty":       (_sizing(lambda entries: entries.clear()), "holds no switch prediction"),
    "sizing_others_only": (_sizing(_only_others), "holds no switch prediction"),
    "predicted_text":     (_sizing(_set(0, "predicted", "4.0")), "not a finite number"),
    "tolerance_zero":     (_sizing(_set(0, "tolerance", 0)), "must be a positive number"),
    "measured_null":      (_sizing(_set(0, "measured", None)), "schematic measurement None"),
    "point_garbled":      (_sizing(_set(0, "point", "tgate tt 27C 1.2V")), "is not 'CELL, PROCESS TEMPC VDDV'"),
    "unit_missing":       (_sizing(lambda entries: entries[0].pop("unit")), "lacks unit"),
    "no_cell":            (_sizing(lambda entries: entries.append(
                               prediction("ron_peak_kohm", "tgate_x, tt 27C 1.2V"))),
                           "no bench of the config takes the cell of these predictions: ron_peak_kohm of tgate_x"),
    "nothing_compared":   (_sizing(_off_corner_only), "no switch prediction falls on a signoff corner"),
    "config_missing":     (lambda tmp_path: {"config": tmp_path / "none.toml"}, "none.toml not found"),
    "config_garbled":     (_config("[[spec]\nname = 1\n"), "cannot be read"),
    "include_missing":    (_config(CONFIG_TEXT.replace("sim_extracted/limits.toml", "sim_extracted/none.toml")),
                           "none.toml not found"),
    "no_corner":          (_config(CONFIG_TEXT.replace('include = "tests/cases/sim_extracted/limits.toml"\n', "")),
                           "hold no \\[\\[corner\\]\\]"),
    "include_loop":       (_config(CONFIG_TEXT.replace("tests/cases/sim_extracted/limits.toml", "{self}")),
                           "includes itself"),
    "two_benches":        (_config(CONFIG_TEXT + '\n[[spec]]\nname = "tgate_inj_droop"\nfigure = "tgate_inj.droop_mv"\n'
                                                 'max = 1.0\n'),
                           "droop_mv of cell tgate is held by rows of several benches \\(tgate_inj, tgate_leak\\)"),
    "spec_no_figure":     (_config(CONFIG_TEXT + '\n[[spec]]\nname = "tgate_extra"\nmax = 1.0\n'),
                           "needs a name and a figure"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal(tmp_path, capsys, case):
    build, message = REFUSALS[case]
    code, out, err, output = command(tmp_path, capsys, **build(tmp_path))
    assert code != 0
    assert out == ""
    assert err.startswith("gonlay.sim.extracted: error: ")
    assert re.search(message, err.strip(), re.MULTILINE), err
    assert not output.exists()
    assert not output.parent.exists() or not any(output.parent.iterdir())


def test_refusal_keeps_the_old_output(tmp_path, capsys):
    output = tmp_path / "out" / "switches.txt"
    output.parent.mkdir()
    output.write_text("earlier report\n")
    values = values_file(tmp_path, without("tgate_droop,typ temp=27"))
    code, _, _, _ = command(tmp_path, capsys, values=values)
    assert code != 0
    assert output.read_text() == "earlier report\n"
    assert sorted(path.name for path in output.parent.iterdir()) == ["switches.txt"]


def test_failed_write_keeps_the_old_output(tmp_path, capsys, monkeypatch):
    output = tmp_path / "out" / "switches.txt"
    output.parent.mkdir()
    output.write_text("earlier report\n")

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(extracted.os, "replace", refuse)
    code, out, err, _ = command(tmp_path, capsys)
    assert code != 0
    assert "cannot write" in err and "disk full" in err
    assert out == ""
    assert output.read_text() == "earlier report\n"
    assert sorted(path.name for path in output.parent.iterdir()) == ["switches.txt"]


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def module(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gonlay.sim.extracted", *args], capture_output=True,
                          text=True, env=environment, cwd=ROOT, check=False)


def test_command_line(tmp_path):
    output = tmp_path / "switches.txt"
    result = module("--values", str(VALUES), "--sizing", str(SIZING), "--config", str(CONFIG),
                    "--output", str(output))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == result.stdout
    assert "Outside their tolerance (0 of 12)" in result.stdout


def test_command_line_refusal(tmp_path):
    output = tmp_path / "switches.txt"
    result = module("--values", str(tmp_path / "none.csv"), "--sizing", str(SIZING), "--config", str(CONFIG),
                    "--output", str(output))
    assert result.returncode != 0
    assert "none.csv not found" in result.stderr
    assert not output.exists()
