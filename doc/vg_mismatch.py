# ----------------------------------------------------------------------------
# vg_mismatch.py  vg-side gate sizes under mismatch and leakage
# ----------------------------------------------------------------------------
# Run as: .venv/bin/python doc/vg_mismatch.py FOLDER
# It prints, for each set of vg-side gate sizes, the int_step figures over 40
# mismatch samples at ss, -40 C and 1.08 V, the pedestal and gain error at ff
# and 1.32 V, and the droop of the widest gate, all on the committed schematics
# with those gates put in, for the records in doc/attempts.
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gonlay.errors import GonlayError  # noqa: E402
from gonlay.sim import run  # noqa: E402
from gonlay.size.netlist import switch_text  # noqa: E402
from gonlay.size.switches import Switch  # noqa: E402

CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
SAMPLES = 40
FIRST_SEED = 1
LENGTH_UM = 0.13

MISMATCH_POINT = {"process": "ss", "temp": -40, "vdd": 1.08, "cap": "wcs"}
HOT = {"process": "ff", "temp": 85, "vdd": 1.32, "cap": "bcs"}
COLD = {"process": "ff", "temp": -40, "vdd": 1.32, "cap": "bcs"}

# position: (wn, wp) in um, for s3, s4, reset and s3r
SIZED = {"s3": (0.74, 0.0), "s4": (0.9, 0.0), "reset": (0.74, 0.0), "s3r": (0.74, 0.0)}
TRIED = {
    "sized, s4 0.9":      SIZED,
    "nmos 1.5":           {name: (1.5, 0.0) for name in SIZED},
    "nmos 2.0":           {name: (2.0, 0.0) for name in SIZED},
    "cmos 1.0":           {name: (1.0, 1.0) for name in SIZED},
    "nmos 1.1, rst 0.3":  {"s3": (1.1, 0.0), "s4": (1.1, 0.0), "reset": (0.3, 0.0), "s3r": (0.3, 0.0)},
    "nmos 1.5, rst 0.6":  {"s3": (1.5, 0.0), "s4": (1.5, 0.0), "reset": (0.6, 0.0), "s3r": (0.6, 0.0)},
}
INSTANCES = {"s3": "xs3", "s4": "xs4", "reset": "xreset", "s3r": "xs3r"}


# ----------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------
def gate(name, wn, wp, position):
    """A vg-side gate as the sizing writes it, half-width dummies on the opposite phase."""
    return switch_text(name, Switch(wn, wp, LENGTH_UM), [position], "doc/vg_mismatch.py")


def core(sizes):
    """The committed sc_core with each vg-side instance on a gate of its own size."""
    text = (CELLS / "sc_core.spice").read_text()
    cells = "\n".join(gate(f"vg_{name}", *sizes[name], name) for name in INSTANCES)
    text = text.replace(".subckt sc_core ", f"{cells}\n.subckt sc_core ", 1)
    for name, instance in INSTANCES.items():
        text, count = re.subn(rf"^({instance} .*) tgate_\w+$", rf"\1 vg_{name}", text, flags=re.MULTILINE)
        if count != 1:
            raise GonlayError(f"cells/sc_core.spice has no single instance {instance}")
    return text


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def one(job):
    folder, bench, cells, corner = job
    shutil.rmtree(folder, ignore_errors=True)
    run.prepare(folder)
    return run.run(run.compose(bench, cells, **corner), folder)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: vg_mismatch.py FOLDER")
    folder = Path(argv[1])
    jobs, keys = [], []
    for label, sizes in TRIED.items():
        place = folder / label.replace(" ", "_").replace(",", "").replace(".", "p")
        place.mkdir(parents=True, exist_ok=True)
        netlist = place / "sc_core.spice"
        netlist.write_text(core(sizes))
        cells = [CELLS / "ota_fc.spice", netlist, CELLS / "integrator.spice"]
        for sample in range(SAMPLES):
            corner = {**MISMATCH_POINT, "mismatch": True, "seed": FIRST_SEED + sample}
            jobs.append((place / f"step_{sample:02d}", BENCHES / "int_step.sp", cells, corner))
            keys.append((label, "sample"))
        for name, corner in (("hot", HOT), ("cold", COLD)):
            jobs.append((place / f"ped_{name}", BENCHES / "int_ped.sp", cells, corner))
            keys.append((label, f"ped_{name}"))
        jobs.append((place / "step_hot", BENCHES / "int_step.sp", cells, HOT))
        keys.append((label, "step_hot"))
        widest = max(sizes, key=lambda name: sizes[name])
        leak = place / "gate.spice"
        leak.write_text(gate("tgate_vg", *sizes[widest], widest))
        jobs.append((place / "droop", BENCHES / "tgate_vg_leak.sp", [leak], HOT))
        keys.append((label, "droop"))

    # as wide as the cores this process may use, each ngspice run on one thread
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, jobs))

    found = {}
    for (label, kind), figures in zip(keys, results):
        found.setdefault(label, {}).setdefault(kind, []).append(figures)

    print("| gates | beyond 0.5 % | worst net step error | pedestal ff 85 C | ff -40 C | gain error ff 85 C | droop ff 85 C |")
    print("|-------|--------------|----------------------|------------------|----------|--------------------|---------------|")
    for label, kinds in found.items():
        errors = [figures["net_gain_error_pct"] for figures in kinds["sample"]]
        worst = max(errors, key=abs)
        beyond = sum(abs(value) > 0.5 for value in errors)
        print(f"| {label} | {beyond} of {len(errors)} | {worst:+.3f} % "
              f"| {kinds['ped_hot'][0]['pedestal_mv']:+.3f} mV | {kinds['ped_cold'][0]['pedestal_mv']:+.3f} mV "
              f"| {kinds['step_hot'][0]['gain_error_pct']:+.3f} % | {kinds['droop'][0]['droop_mv']:+.4f} mV |")


if __name__ == "__main__":
    main(sys.argv)
