# ----------------------------------------------------------------------------
# threads.py  CPU time of one ngspice run against its wall time
# ----------------------------------------------------------------------------
# Run as: .venv/bin/python benchmarks/threads.py, on an otherwise idle machine.
# A run of the project's own should use about one core, and the same deck beside
# the kit's .spiceinit alone about two, since ngspice then takes two threads.
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gonlay import kit  # noqa: E402
from gonlay.sim.run import prepare, run  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))
from test_sim_run import CHAIN  # noqa: E402


def timed(action):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = action()
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, ((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)) / wall


def main():
    with tempfile.TemporaryDirectory(prefix="gonlay-threads-") as work:
        folder = prepare(Path(work) / "one")
        _, own = timed(lambda: run(CHAIN, folder))

        folder = Path(work) / "kit"
        folder.mkdir()
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
        (folder / "deck.sp").write_text(CHAIN)
        environment = dict(os.environ, PDK_ROOT=str(kit.kit_root().parent), PDK=kit.KIT)
        result, alone = timed(lambda: subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                                     capture_output=True, text=True, timeout=120, check=False))
        if result.returncode != 0 or "level = " not in result.stdout:
            sys.exit(f"threads.py: ngspice beside the kit's .spiceinit failed:\n{result.stdout}{result.stderr}")
    print(f"CPU/wall of a run of the project's own:       {own:.3f}")
    print(f"CPU/wall beside the kit's .spiceinit alone:   {alone:.3f}")


if __name__ == "__main__":
    main()
