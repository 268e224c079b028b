# ----------------------------------------------------------------------------
# test_block_netlist.py  the block reader on sized netlists
# ----------------------------------------------------------------------------
import json

import pytest
import yaml

from conftest import CASES, ROOT
from gonlay.block import netlist
from gonlay.errors import GonlayError

GOOD = CASES / "block_netlist" / "good.spice"
BAD = yaml.safe_load((CASES / "block_netlist_bad.yaml").read_text())


def edited(tmp_path, find, put):
    lines = GOOD.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(find)]
    assert len(hits) == 1, f"{find!r} matches {len(hits)} lines of the case"
    lines[hits[0]:hits[0] + 1] = [put] if put else []
    path = tmp_path / "edited.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_case():
    found = netlist.read(GOOD, "small")
    assert found.ports == ["vdd", "vss", "inp", "out"]
    assert list(found.roles) == ["pair", "bias"]
    pair = found.roles["pair"]
    assert (pair.kind, pair.w_um, pair.l_um, pair.ng, pair.units, pair.order) == \
        ("nmos", 3.53, 4.0, 2, {"a": 1, "b": 1}, "AB")
    assert [device.unit for device in found.roles["bias"].devices] == ["reference", "tail", "tail"]
    assert found.roles["bias"].devices[1].nodes == ["tail", "vss", "vss", "vss"]
    assert len(found.devices) == 5


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_refused(tmp_path, case):
    with pytest.raises(GonlayError, match=None) as error:
        netlist.read(edited(tmp_path, case["find"], case["put"]))
    assert case["message"] in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(GonlayError, match="not found"):
        netlist.read(tmp_path / "none.spice")


def test_other_cell_refused():
    with pytest.raises(GonlayError, match="holds .subckt small, not ota_fc"):
        netlist.read(GOOD, "ota_fc")


# ----------------------------------------------------------------------------
# against the sizing's devices section
# ----------------------------------------------------------------------------
def devices():
    return {"devices": {"pair": {"w_um": 3.53, "l_um": 4.0, "ng": 2, "units": {"a": 1, "b": 1}},
                        "bias": {"w_um": 1.53, "l_um": 10.0, "ng": 1, "units": {"reference": 1, "tail": 2}}}}


def test_devices_agree():
    netlist.check_devices(netlist.read(GOOD), devices(), "sizing.json")


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["devices"].pop("bias"), "has no role devices.bias"),
    (lambda data: data.pop("devices"), "has no devices section"),
    (lambda data: data["devices"]["pair"].update(ng=1), "devices.pair.ng is 1"),
    (lambda data: data["devices"]["bias"].update(l_um=8.0), "devices.bias.l_um is 8.0"),
    (lambda data: data["devices"]["bias"]["units"].update(tail=3), "devices.bias.units"),
])
def test_devices_refused(edit, message):
    data = devices()
    edit(data)
    with pytest.raises(GonlayError) as error:
        netlist.check_devices(netlist.read(GOOD), data, "sizing.json")
    assert message in str(error.value)


def test_sized_ota_reads_whole():
    sized = ROOT / "build" / "ota_fc.spice"
    found = netlist.read(sized, "ota_fc")
    assert found.ports == ["vdd", "vss", "ibias", "inp", "inn", "out"]
    assert set(found.roles) == {"pair", "bias", "bias_cascode", "fold", "fold_cascode", "generator", "load",
                                "load_cascode"}
    sizing = json.loads((ROOT / "build" / "size" / "integrator.json").read_text())
    netlist.check_devices(found, sizing, "build/size/integrator.json")
