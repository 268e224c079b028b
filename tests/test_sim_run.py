# ----------------------------------------------------------------------------
# test_sim_run.py  ngspice runner, corner header and run failures
# ----------------------------------------------------------------------------

import pytest

from gonlay import kit
from gonlay.errors import GonlayError
from gonlay.sim.run import compose, header, prepare, run

RESISTOR = ["r1 a 0 1k", "v1 a 0 1"]


def control(*commands):
    return [".control", "op", *commands, ".endc", ".end"]


def deck(*lines):
    return "\n".join(["* gonlay runner test", *lines]) + "\n"


def libraries(lines):
    return [line.split()[1:] for line in lines if line.startswith(".lib")]


# ----------------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------------
def test_spiceinit_ends_with_one_thread(tmp_path):
    folder = prepare(tmp_path / "run")
    text = (folder / ".spiceinit").read_text()
    assert text.startswith(kit.spiceinit().read_text())
    assert text.splitlines()[-1] == "set num_threads=1"


def test_used_folder_is_refused(tmp_path):
    folder = prepare(tmp_path / "run")
    with pytest.raises(GonlayError, match="in use"):
        prepare(folder)


def test_unprepared_folder_is_refused(tmp_path):
    with pytest.raises(GonlayError, match="not prepared"):
        run(deck(*RESISTOR, *control('echo "x = 1"')), tmp_path)


# ----------------------------------------------------------------------------
# corner header
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, mos, cap", [
    ({},                                 "mos_tt",          "cap_typ"),
    ({"process": "ss", "cap": "wcs"},    "mos_ss",          "cap_wcs"),
    ({"process": "ff", "cap": "bcs"},    "mos_ff",          "cap_bcs"),
    ({"mismatch": True, "seed": 7},      "mos_tt_mismatch", "cap_typ_mismatch"),
    ({"mismatch": True, "process": "ss", "cap": "wcs", "seed": 7}, "mos_ss_mismatch", "cap_wcs_mismatch"),
    ({"mismatch": True, "process": "ff", "cap": "bcs"}, "mos_ff_mismatch", "cap_bcs_mismatch"),
])
def test_header_sections(corner, mos, cap):
    lines = header(**corner)
    models = kit.models_dir()
    assert libraries(lines) == [[str(models / "cornerMOSlv.lib"), mos],
                                [str(models / "cornerCAP.lib"), cap]]
    assert ".temp 27" in lines
    assert ".param vdd=1.2" in lines
    assert (".option seed=7" in lines) == ("seed" in corner)


def test_header_values():
    lines = header(vdd=1.08, temp=-40, seed=12)
    assert lines[2:] == [".temp -40", ".param vdd=1.08", ".option seed=12"]


@pytest.mark.parametrize("corner, message", [
    ({"process": "nokit"},                "process corner"),
    ({"process": "sf"},                   "process corner"),
    ({"cap": "max"},                      "capacitor corner"),
    ({"mismatch": True, "process": "sf"}, "process corner"),
    ({"seed": -1},                        "seed"),
    ({"vdd": float("nan")},               "vdd"),
])
def test_header_rejects(corner, message):
    with pytest.raises(GonlayError, match=message):
        header(**corner)


# ----------------------------------------------------------------------------
# deck text
# ----------------------------------------------------------------------------
def test_compose_order(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nx1 a 0 cell\n.end\n")
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n.subckt cell a b\nr1 a b 1k\n.ends cell\n")
    lines = compose(bench, [cell], process="ss").splitlines()
    assert lines[0] == "* bench title"
    assert lines[1:5] == header(process="ss")
    assert lines[5:] == [f'.include "{cell}"', "x1 a 0 cell", ".end"]


def test_missing_bench(tmp_path):
    with pytest.raises(GonlayError, match="bench not found"):
        compose(tmp_path / "nosuch.sp", [])


def test_missing_cell(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\n.end\n")
    with pytest.raises(GonlayError, match="cell netlist not found"):
        compose(bench, [tmp_path / "nosuch.spice"])


# ----------------------------------------------------------------------------
# figures and failures
# ----------------------------------------------------------------------------
def test_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    text = deck(*RESISTOR, *control("let current = -i(v1) * 1k",
                                    'echo "current_ma = $&current"', 'echo "gain = -2.5e-3"'))
    assert run(text, prepare(tmp_path / "run")) == {"current_ma": 1.0, "gain": -2.5e-3}


@pytest.mark.parametrize("echo", [
    'echo "ratio_err_pct = nan"',
    'echo "ratio_err_pct = inf"',
    'echo "x = "',
    'echo "x = 1.5volt"',
])
def test_garbled_figure(tmp_path, echo):
    text = deck(*RESISTOR, *control('echo "good = 1"', echo))
    with pytest.raises(GonlayError, match="no finite value"):
        run(text, prepare(tmp_path / "run"))


@pytest.mark.parametrize("echo", [
    'echo "phase_margin_deg = 44.96 deg"',
    'echo "x = 1 2"',
])
def test_figure_with_more_after_it(tmp_path, echo):
    text = deck(*RESISTOR, *control('echo "good = 1"', echo))
    with pytest.raises(GonlayError, match="is not 'name = number'"):
        run(text, prepare(tmp_path / "run"))


@pytest.mark.parametrize("fault", [
    ["r9 a 0", *control('echo "good = 1"')],
    control("let z = v(nosuch)", 'echo "good = 1"'),
    control("frobnicate 3", 'echo "good = 1"'),
    control("if nosuch > 0", 'echo "bad = 1"', "end", 'echo "good = 1"'),
])
def test_ngspice_error_line(tmp_path, fault):
    text = deck(*RESISTOR, *fault)
    with pytest.raises(GonlayError, match="ngspice reported"):
        run(text, prepare(tmp_path / "run"))


def test_ngspice_exit_status(tmp_path):
    text = deck("x1 a 0 nosuch", *RESISTOR, *control('echo "good = 1"'))
    with pytest.raises(GonlayError, match="exited with"):
        run(text, prepare(tmp_path / "run"))


def test_no_figure(tmp_path):
    with pytest.raises(GonlayError, match="no figure"):
        run(deck(*RESISTOR, *control()), prepare(tmp_path / "run"))


def test_ngspice_missing(tmp_path, monkeypatch):
    folder = prepare(tmp_path / "run")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(GonlayError, match="not on PATH"):
        run(deck(*RESISTOR, *control('echo "good = 1"')), folder)


# ----------------------------------------------------------------------------
# one thread per run
# ----------------------------------------------------------------------------
# The threads' CPU time against wall time is measured by
# benchmarks/threads.py, because a timed test fails on a loaded machine.
def test_kit_deck_runs_under_one_thread(tmp_path):
    folder = prepare(tmp_path / "one")
    spiceinit = (folder / ".spiceinit").read_text().splitlines()
    assert spiceinit[-1] == "set num_threads=1"
    figures = run(CHAIN, folder)
    assert 0.2 < figures["level"] < 1.0


CHAIN = deck(*header(), "vdd vdd 0 {vdd}", "vin d0 0 pulse(0 1.2 0 1n 1n 5n 12n)",
             *[line for stage in range(1, 5)
               for line in (f"XM{stage} d{stage} d{stage - 1} 0 0 sg13_lv_nmos w=1u l=0.13u",
                            f"r{stage} vdd d{stage} 10k")],
             "c4 d4 0 10f", ".control", "tran 20p 1u", "let level = mean(v(d4))",
             'echo "level = $&level"', ".endc", ".end")
