# ----------------------------------------------------------------------------
# core_step.py  step error of ota_fc around the drawn sc_core
# ----------------------------------------------------------------------------
# Run as: .venv/bin/python doc/core_step.py CORE OTA FOLDER
#   CORE  cells/sc_core.spice or build/extracted/sc_core.spice
#   OTA   cells/ota_fc.spice or build/extracted/ota_fc.spice
# It prints the four step errors of int_step_sized at the sizing's hard points,
# with +0.2 V and with -0.2 V first, for the README's core section.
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
from gonlay.size import simulate, step  # noqa: E402

BENCH = ROOT / "benches" / "int_step_sized.sp"
FIGURES = ("step1_error_pct", "step2_error_pct", "step3_error_pct", "step4_error_pct",
           "gain_error_pct")


def core_deck():
    """int_step_sized with its switches and array replaced by one sc_core."""
    text = BENCH.read_text()
    begin = text.index("* ---- switches")
    end = text.index("* ---- OTA and load")
    core = "* ---- core\nxcore  vdd vss vcm vin vg vo p1 p1b p2 p2b rst rstb sc_core\n\n"
    return text[:begin] + core + text[end:]


def with_steps(deck, steps):
    for number, value in enumerate(steps, start=1):
        deck, count = re.subn(rf"^\.param step{number} .*$", f".param step{number} = {value:g}",
                              deck, count=1, flags=re.MULTILINE)
        if count != 1:
            raise GonlayError(f"{BENCH} has no .param step{number} line")
    return deck


def one(job):
    folder, deck, cells, condition = job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    run.prepare(folder)
    source = folder.parent / f"{folder.name}.sp"
    source.write_text(deck)
    text = run.compose(source, cells, **simulate.corner(*condition))
    figures = run.run(text, folder)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise GonlayError(f"{folder}: no {', '.join(missing)}; see its log")
    return figures


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: core_step.py CORE OTA FOLDER")
    core, ota, folder = Path(argv[1]), Path(argv[2]), Path(argv[3])
    for path in (core, ota):
        if not path.is_file():
            raise SystemExit(f"core_step: {path} not found")
    deck = core_deck()
    jobs, labels = [], []
    for condition in step.HARD_POINTS:
        for sign, steps in step.RUNS.items():
            name = f"{simulate.tag(*condition)}_{sign}"
            jobs.append((folder / name, with_steps(deck, steps), [core, ota], condition))
            labels.append((condition, "+0.2 V first" if sign == "p" else "-0.2 V first"))
    # as wide as the cores this process may use, each ngspice run on one thread
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, jobs))

    print("| point | order | step 1 | step 2 | step 3 | step 4 | worst |")
    print("|-------|-------|--------|--------|--------|--------|-------|")
    for (condition, order), figures in zip(labels, results):
        process, temp, vdd = condition
        values = " | ".join(f"{figures[name]:+.3f}" for name in FIGURES)
        print(f"| {process}, {temp} C, {vdd:g} V | {order} | {values} |")


if __name__ == "__main__":
    main(sys.argv)
