# ----------------------------------------------------------------------------
# run.py  calls of klayout -zz -r and the harvest cache
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..errors import GonlayError

SCRIPTS = Path(__file__).resolve().parent
DRAWER = "pcell"


def run_script(script, variables, timeout=300):
    """Run one klayout script in batch mode.

    The kit's PCell library writes a preprocessed module under the temporary folder by a
    fixed name and deletes it after loading, so two klayout runs that share that folder can
    delete each other's file. Each run gets a temporary folder of its own.
    """
    command = [kit.klayout_binary(), "-zz", "-r", str(SCRIPTS / script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    with tempfile.TemporaryDirectory(prefix="gonlay-klayout-") as own_tmp:
        env = kit.klayout_env()
        env["TMPDIR"] = own_tmp
        try:
            result = subprocess.run(command, capture_output=True, text=True, env=env,
                                    timeout=timeout, check=False)
        except subprocess.TimeoutExpired as error:
            raise GonlayError(f"klayout {script} did not finish in {timeout} s") from error
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise GonlayError(f"klayout {script} failed: {' | '.join(message[-5:])}")
    return result


def harvest_key(tech, pcell, params):
    record = {
        "pcell": pcell,
        "params": params,
        "drawer": DRAWER,
        "kit": kit.kit_version(),
        "klayout": kit.klayout_version(),
        "technology": tech.technology,
    }
    text = json.dumps(record, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:20], record


def harvest(tech, pcell, params, cache_dir):
    """Outline and merged layer boxes of one PCell variant, cached by its key."""
    key, record = harvest_key(tech, pcell, params)
    cache_dir = Path(cache_dir)
    cached = cache_dir / f"{pcell}-{key}.json"
    if cached.is_file():
        return json.loads(cached.read_text())

    cache_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gonlay-harvest-") as work:
        request = Path(work) / "request.json"
        result = Path(work) / "result.json"
        request.write_text(json.dumps({
            "library": tech.pcell_library,
            "technology": tech.technology,
            "dbu_um": tech.dbu_um,
            "pcell": pcell,
            "params": params,
        }))
        run_script("harvest.py", {"request": request, "result": result})
        data = json.loads(result.read_text())
    data["key"] = record

    partial = cached.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1, sort_keys=True))
    os.replace(partial, cached)
    return data


def realise(program, gds_path):
    """Write GDS from a layout program; the file appears only when complete."""
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gonlay-realise-") as work:
        program_path = Path(work) / "program.json"
        program_path.write_text(json.dumps(program, sort_keys=True))
        staged = Path(work) / gds_path.name
        run_script("realise.py", {"program": program_path, "gds": staged})
        if not staged.is_file():
            raise GonlayError(f"klayout realise.py wrote no {staged.name}")
        partial = gds_path.with_name(gds_path.name + ".partial")
        partial.write_bytes(staged.read_bytes())
        os.replace(partial, gds_path)
    return gds_path
