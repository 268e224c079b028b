# ----------------------------------------------------------------------------
# test_block_ota_rows.py  the row count of ota_fc's bias mirror
# ----------------------------------------------------------------------------
import pytest
import yaml

from conftest import CASES, ROOT, run_gonlay
from gonlay.block import ota_fc

SIZED = ROOT / "build" / "ota_fc.spice"
SIZING = ROOT / "build" / "size" / "integrator.json"
DESIGN = ROOT / "designs" / "integrator.yaml"
BUILT = ROOT / "build" / "block" / "ota_fc.gds"
CASES_ROWS = yaml.safe_load((CASES / "ota_rows" / "cases.yaml").read_text())


@pytest.fixture(scope="module")
def cache(template_cache):
    if not BUILT.is_file():
        pytest.fail("build/block/ota_fc.gds not built; make build draws it")
    return template_cache


def design_copy(tmp_path, case):
    path = tmp_path / "design.yaml"
    if case.get("missing"):
        return path
    if "delete" not in case and "set" not in case:
        return DESIGN
    data = yaml.safe_load(DESIGN.read_text())
    keys = case.get("delete") or case.get("set")
    assert keys[-1] in data[keys[0]]
    if "delete" in case:
        del data[keys[0]][keys[1]]
    else:
        data[keys[0]][keys[1]] = case["value"]
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("case", CASES_ROWS, ids=[case["name"] for case in CASES_ROWS])
def test_rows(tmp_path, cache, case):
    output = tmp_path / "out" / "ota_fc"
    result = run_gonlay(["block", "ota_fc", "--from", str(SIZED), "--sizing", str(SIZING),
                         "--design", str(design_copy(tmp_path, case)), "-o", str(output), "--cache", str(cache),
                         *case["args"]])
    assert "Traceback" not in result.stderr
    if "message" in case:
        assert result.returncode != 0
        assert case["message"] in result.stderr
        assert case.get("also", "") in result.stderr
        assert not output.parent.exists() or not any(output.parent.iterdir()), "output written by a refused run"
        return
    assert result.returncode == 0, result.stderr
    assert f"bias mirror in {case['rows']} rows ({case['from']}" in result.stdout
    assert output.with_suffix(".gds").read_bytes() == BUILT.read_bytes()


# ----------------------------------------------------------------------------
# the choice on made-up outlines
# ----------------------------------------------------------------------------
def box(width, height):
    return (0, 0, width, height)


def test_exactly_3_to_1_is_taken():
    assert ota_fc.first_fitting([1, 2], {1: box(3000, 1000), 2: box(2000, 1000)}.get)[0] == 1
    assert ota_fc.first_fitting([1, 2], {1: box(1000, 3000), 2: box(2000, 1000)}.get)[0] == 1


def test_just_past_3_to_1_is_passed_over_either_way():
    for wide in (box(3001, 1000), box(1000, 3001)):
        count, outline, tried = ota_fc.first_fitting([1, 2], {1: wide, 2: box(2000, 1000)}.get)
        assert (count, outline, tried) == (2, box(2000, 1000), [(1, wide)])


def test_refused_counts_are_skipped_and_none_may_fit():
    outlines = {1: box(3500, 1000), 2: None, 3: box(1990, 1000)}
    assert ota_fc.first_fitting([1, 2, 3], outlines.get)[0] == 3
    assert ota_fc.first_fitting([1, 2], outlines.get) == (None, None, [(1, box(3500, 1000))])


def test_aspect_by_hand():
    # 258.36 x 81.97 um, the bias mirror in one row
    assert ota_fc.aspect((0, 0, 258360, 81970)) == pytest.approx(3.1519, abs=1e-4)
    assert ota_fc.aspect((0, 0, 81970, 258360)) == pytest.approx(3.1519, abs=1e-4)
