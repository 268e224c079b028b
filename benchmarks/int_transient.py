# ----------------------------------------------------------------------------
# int_transient.py  one extracted integrator transient against its budget
# ----------------------------------------------------------------------------
# Run as: .venv/bin/python benchmarks/int_transient.py [NETLIST ...]
# NETLIST defaults to build/extracted/integrator.spice, made by
# signoff extract signoff/integrator.toml integrator. The run is int_ped, eight
# cycles after reset, at the slow corner of the integrator's limits.
import re
import resource
import shutil
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gonlay.errors import GonlayError  # noqa: E402
from gonlay.sim.run import LOG, compose, prepare, run  # noqa: E402

BENCH = ROOT / "benches" / "int_ped.sp"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "integrator.spice"
FOLDER = ROOT / "build" / "benchmarks" / "int_transient"
CORNER = "slow"

# ---- budget of one integrator transient
POINTS_BUDGET = 50000
SECONDS_BUDGET = 30.0
MEGABYTES_BUDGET = 500.0


def slow_corner():
    try:
        data = tomllib.loads(LIMITS.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GonlayError(f"cannot read {LIMITS}: {error}") from error
    found = [entry for entry in data.get("corner", []) if entry.get("name") == CORNER]
    if len(found) != 1:
        raise GonlayError(f"{LIMITS} has no single corner named {CORNER!r}")
    entry = found[0]
    corner = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
    if "cap" in entry:
        corner["cap"] = entry["cap"]
    return corner, entry.get("res")


def time_points(log):
    """Rows of the transient, the first plot that ngspice reports."""
    rows = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", log, re.MULTILINE)
    if not rows:
        raise GonlayError("ngspice reported no data rows for the transient")
    return int(rows[0])


def main(argv):
    netlists = [Path(name) for name in argv[1:]] or [NETLIST]
    for netlist in netlists:
        if not netlist.is_file():
            hint = ""
            if netlist == NETLIST:
                hint = ("; draw the integrator, then run signoff extract signoff/integrator.toml "
                        "integrator, or name a stand-in netlist")
            raise SystemExit(f"int_transient: {netlist} not found{hint}")
    try:
        corner, resistors = slow_corner()
        deck = compose(BENCH, netlists, **corner)
    except GonlayError as error:
        raise SystemExit(f"int_transient: {error}") from error

    # ru_maxrss of the children is the largest of any child waited for, so
    # the one ngspice run must be the first child of this process.
    if resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss != 0:
        raise SystemExit("int_transient: a child process ran before ngspice; its peak memory would mix in")
    shutil.rmtree(FOLDER, ignore_errors=True)
    folder = prepare(FOLDER)
    start = time.monotonic()
    try:
        figures = run(deck, folder)
    except GonlayError as error:
        raise SystemExit(f"int_transient: {error}") from error
    seconds = time.monotonic() - start
    megabytes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss * 1024 / 1e6
    try:
        points = time_points((folder / LOG).read_text())
    except GonlayError as error:
        raise SystemExit(f"int_transient: {error}; see {folder / LOG}") from error

    # ---- report
    names = ", ".join(str(netlist) for netlist in netlists)
    print(f"netlist      {names}")
    print(f"corner       {CORNER}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"cap {corner.get('cap', 'typ')}")
    if resistors:
        print(f"note         res {resistors} is not applied; gonlay.sim.run sets no resistor corner")
    for name, value in figures.items():
        print(f"{name:<12} {value:g}")
    print()
    print("| measure     | measured | budget | within |")
    print("|-------------|----------|--------|--------|")
    rows = [("time points", f"{points}", f"{POINTS_BUDGET}", points <= POINTS_BUDGET),
            ("wall time", f"{seconds:.1f} s", f"{SECONDS_BUDGET:g} s", seconds <= SECONDS_BUDGET),
            ("peak memory", f"{megabytes:.1f} MB", f"{MEGABYTES_BUDGET:g} MB", megabytes <= MEGABYTES_BUDGET)]
    for name, measured, budget, inside in rows:
        print(f"| {name:<11} | {measured:>8} | {budget:>6} | {'yes' if inside else 'no':<6} |")
    print(f"\nrun folder   {folder}")


if __name__ == "__main__":
    main(sys.argv)
