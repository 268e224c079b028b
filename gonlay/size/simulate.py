# ----------------------------------------------------------------------------
# simulate.py  the sized schematic on the OTA benches
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import GonlayError
from ..sim.run import compose, prepare, run

BENCHES = Path("benches")
SAMPLES = 40
FIRST_SEED = 1


@dataclass(frozen=True)
class Job:
    name: str             # run folder and key
    bench: str
    corner: dict
    params: tuple = ()    # (name, value) written over the deck's .param lines
    supply: bool = False  # also print the current from vdd
    cells: tuple = ()     # (instance, cell) written over the cell name of an instance
    gate: bool = False    # also print the current that the OTA's inp delivers into its source
    includes: tuple = ()  # cell netlists of this job alone, after the shared ones


def _renamed(deck, job):
    lines = deck.split("\n")
    for instance, cell in job.cells:
        places = [index for index, line in enumerate(lines)
                  if line.split() and line.split()[0] == instance]
        if len(places) != 1:
            raise GonlayError(f"bench {job.bench} has no single instance {instance}")
        words = lines[places[0]].split()
        lines[places[0]] = " ".join([*words[:-1], cell])
    return "\n".join(lines)


def _deck(job, netlist, params_fixed):
    netlists = [netlist] if isinstance(netlist, (str, os.PathLike)) else list(netlist)
    netlists += list(job.includes)
    deck = _renamed(compose(BENCHES / f"{job.bench}.sp", netlists, **job.corner), job)
    for name, value in (*params_fixed, *job.params):
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+", re.MULTILINE)
        if not pattern.search(deck):
            raise GonlayError(f"bench {job.bench} has no .param {name}")
        deck = pattern.sub(f".param {name} = {value:.12g}", deck)
    if job.gate:
        if ".control\n" not in deck or "\nop\n" not in deck or not re.search(r"^vinp\s", deck, re.MULTILINE):
            raise GonlayError(f"bench {job.bench} has no operating point and vinp to read the input from")
        deck = deck.replace(".control\n", ".control\nsave i(vinp)\n", 1)
        deck = deck.replace("\nop\n", '\nop\nlet input_pa = i(vinp) * 1e12\n'
                                      'echo "input_pa = $&input_pa"\n', 1)
    if job.supply:
        # the bench saves only what it measures, so the copy asks for i(vdd) too
        if ".control\n" not in deck or "\nop\n" not in deck:
            raise GonlayError(f"bench {job.bench} has no operating point to read the supply from")
        deck = deck.replace(".control\n", ".control\nsave i(vdd)\n", 1)
        deck = deck.replace("\nop\n", '\nop\nlet isupply_ua = -i(vdd) * 1e6\n'
                                      'echo "isupply_ua = $&isupply_ua"\n', 1)
    return deck


def run_jobs(jobs, netlist, folder, params_fixed=(), workers=None):
    """Figures of every job, each in its own run folder, as wide as the cores allow.

    netlist is one cell netlist or a list of them.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    workers = workers or len(os.sched_getaffinity(0))

    def one(job):
        return job.name, run(_deck(job, netlist, params_fixed), prepare(folder / job.name))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


# passives that go with each MOS corner
CAPS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def corner(process, temp, vdd):
    return {"process": process, "temp": temp, "vdd": vdd, "cap": CAPS[process]}


def tag(process, temp, vdd):
    """Run name of one condition."""
    return f"{process}_{temp}_{vdd:g}".replace("-", "m")


def comparison_jobs(points, swing):
    jobs = []
    for point in points:
        conditions = corner(point.process, point.temp, point.vdd)
        label = tag(point.process, point.temp, point.vdd)
        for shift in (-swing, 0.0, swing):
            name = f"ac_{label}_{'m' if shift < 0 else 'p' if shift > 0 else 'z'}"
            jobs.append(Job(name, "ota_ac", conditions, (("vout_shift", shift),)))
        jobs.append(Job(f"mc_{label}", "ota_mc", conditions, supply=True))
        jobs.append(Job(f"loop_{label}", "ota_loop", conditions))
    for sample in range(SAMPLES):
        jobs.append(Job(f"sample_{sample:02d}", "ota_mc", {"mismatch": True, "seed": FIRST_SEED + sample}))
    return jobs


def measurements(figures, points, swing):
    """Measured figures keyed as the predictions are: (name, point label)."""
    found = {}

    def take(run_name, figure):
        if run_name not in figures or figure not in figures[run_name]:
            raise GonlayError(f"run {run_name} printed no {figure}")
        return figures[run_name][figure]

    for point in points:
        label = tag(point.process, point.temp, point.vdd)
        for shift in (-swing, 0.0, swing):
            suffix = "m" if shift < 0 else "p" if shift > 0 else "z"
            found[("a0_db", point.shifted(shift).label)] = take(f"ac_{label}_{suffix}", "dc_gain_db")
        found[("systematic_offset_mv", point.label)] = take(f"mc_{label}", "offset_mv")
        found[("supply_ua", point.label)] = take(f"mc_{label}", "isupply_ua")
        found[("phase_margin_deg", point.label)] = take(f"loop_{label}", "phase_margin_deg")
        found[("crossover_hz", point.label)] = take(f"loop_{label}", "crossover_hz")
    samples = [take(f"sample_{sample:02d}", "offset_mv") for sample in range(SAMPLES)]
    if len(set(samples)) < len(samples):
        raise GonlayError("mismatch samples repeat; the seeds did not reach the devices")
    found[("offset_sigma_mv", points[0].label)] = float(np.std(samples, ddof=1))
    found[("offset_mean_mv", points[0].label)] = float(np.mean(samples))
    for key, value in found.items():
        if not math.isfinite(value):
            raise GonlayError(f"measurement {key[0]} at {key[1]} is not finite")
    return found
