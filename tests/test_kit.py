# ----------------------------------------------------------------------------
# test_kit.py  kit lookup, harvest errors and the template cache key
# ----------------------------------------------------------------------------
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from gonlay import kit
from gonlay.errors import GonlayError
from gonlay.klayout import run as klayout_run
from gonlay.tech import load


@pytest.fixture
def fresh_kit_cache():
    kit.kit_version.cache_clear()
    yield
    kit.kit_version.cache_clear()


def fake_kit(tmp_path, with_library):
    root = tmp_path / "pdk" / "ihp-sg13g2"
    klayout = root / "libs.tech" / "klayout"
    (klayout / "python").mkdir(parents=True)
    if with_library:
        # an empty PCell package: the folder exists, the SG13_dev library never registers
        (klayout / "python" / "sg13g2_pycell_lib").mkdir()
        (klayout / "python" / "sg13g2_pycell_lib" / "__init__.py").write_text("")
    return tmp_path / "pdk"


def test_nokit_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "nokit")
    with pytest.raises(GonlayError, match="not found"):
        kit.kit_root()


def test_missing_pcell_folder_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, with_library=False)))
    with pytest.raises(GonlayError, match="PCell library is missing"):
        kit.klayout_path()


def test_unregistered_pcell_library_fails_harvest(tmp_path, monkeypatch, fresh_kit_cache):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, with_library=True)))
    with pytest.raises(GonlayError, match="SG13_dev not found"):
        klayout_run.harvest(load(), "cmim", {"w": "10u", "l": "10u"}, tmp_path / "cache")
    assert not any((tmp_path / "cache").glob("*.json"))


def test_klayout_path_is_the_kit(monkeypatch):
    monkeypatch.setenv("KLAYOUT_PATH", "/nowhere")
    assert kit.klayout_env()["KLAYOUT_PATH"] == str(kit.kit_root() / "libs.tech" / "klayout")


def test_missing_klayout_refused(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(GonlayError, match="klayout is not on PATH"):
        kit.klayout_binary()


# ---- cache key
def test_cache_key_holds_every_input(monkeypatch):
    tech = load()
    base, record = klayout_run.harvest_key(tech, "cmim", {"w": "10u", "l": "10u"})
    assert set(record) >= {"params", "drawer", "kit", "klayout"}

    other_params, _ = klayout_run.harvest_key(tech, "cmim", {"w": "10u", "l": "11u"})
    monkeypatch.setattr(klayout_run, "DRAWER", "db")
    other_drawer, _ = klayout_run.harvest_key(tech, "cmim", {"w": "10u", "l": "10u"})
    monkeypatch.setattr(klayout_run, "DRAWER", "pcell")
    real_kit_version = kit.kit_version
    monkeypatch.setattr(kit, "kit_version", lambda: "0000")
    other_kit, _ = klayout_run.harvest_key(tech, "cmim", {"w": "10u", "l": "10u"})
    monkeypatch.setattr(kit, "kit_version", real_kit_version)
    monkeypatch.setattr(kit, "klayout_version", lambda: "KLayout 0.0.0")
    other_klayout, _ = klayout_run.harvest_key(tech, "cmim", {"w": "10u", "l": "10u"})

    assert len({base, other_params, other_drawer, other_kit, other_klayout}) == 5


def test_cache_serves_second_harvest(tmp_path, monkeypatch):
    tech = load()
    first = klayout_run.harvest(tech, "cmim", {"w": "5u", "l": "5u"}, tmp_path)
    assert first["bbox"] == [-600, -600, 5600, 5600]

    def refuse(*args, **kwargs):
        raise AssertionError("klayout was run for a cached template")

    monkeypatch.setattr(klayout_run, "run_script", refuse)
    assert klayout_run.harvest(tech, "cmim", {"w": "5u", "l": "5u"}, tmp_path) == first


def test_each_klayout_run_has_its_own_temporary_folder(monkeypatch):
    # The kit's PCell library writes /TMPDIR/bondpad_code_pre.py by a fixed name and deletes
    # it; two klayout runs sharing TMPDIR failed so when two builds ran at once.
    seen = []

    def record(command, **kwargs):
        folder = Path(kwargs["env"]["TMPDIR"])
        seen.append((folder, folder.is_dir()))
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(klayout_run.subprocess, "run", record)
    klayout_run.run_script("harvest.py", {})
    klayout_run.run_script("harvest.py", {})
    (first, first_existed), (second, second_existed) = seen
    assert first_existed and second_existed
    assert first != second
    assert first != Path(tempfile.gettempdir())
    assert not first.exists() and not second.exists()
