# ----------------------------------------------------------------------------
# output.py  atomic writing of a primitive's GDS and views
# ----------------------------------------------------------------------------
import json
import os
import tempfile
from pathlib import Path

from ..klayout import run as klayout_run


def write_cell(program, output, netlist, summary, check=None):
    """GDS, netlist and summary beside each other; nothing is left behind on failure.

    check, when given, is called with the realised GDS before anything is written.
    """
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    gds = output.with_suffix(".gds")
    written = []
    try:
        with tempfile.TemporaryDirectory(prefix="gonlay-cell-") as work:
            staged = klayout_run.realise(program, Path(work) / gds.name)
            if check is not None:
                check(staged)
            partial = gds.with_name(gds.name + ".partial")
            partial.write_bytes(staged.read_bytes())
            os.replace(partial, gds)
        written.append(gds)
        for suffix, content in ((".spice", netlist), (".json", json.dumps(summary, indent=1, sort_keys=True) + "\n")):
            path = output.with_suffix(suffix)
            partial = path.with_name(path.name + ".partial")
            partial.write_text(content)
            os.replace(partial, path)
            written.append(path)
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise
    return gds
