# ----------------------------------------------------------------------------
# kit_constants.py  constants read from the kit's model files
# ----------------------------------------------------------------------------
import re

from .. import kit
from ..errors import GonlayError


def _number(pattern, text, what, source):
    match = re.search(pattern, text, re.IGNORECASE)
    if match is None:
        raise GonlayError(f"{what} not found in {source}")
    return float(match.group(1))


def cmim_constants():
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at the typical corner."""
    models = kit.models_dir()
    corner = models / "cornerCAP.lib"
    core = models / "capacitors_mod.lib"
    corner_text = corner.read_text()
    typical = re.search(r"\.LIB\s+cap_typ\s*\n(.*?)\.ENDL", corner_text, re.IGNORECASE | re.DOTALL)
    if typical is None:
        raise GonlayError(f"section cap_typ not found in {corner}")
    area = _number(r"cap_carea\s*=\s*([0-9.eE+-]+)", typical.group(1), "cap_carea", corner)
    model = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", core.read_text(), re.IGNORECASE | re.DOTALL)
    if model is None:
        raise GonlayError(f"model cmim_core not found in {core}")
    perimeter = _number(r"CJSW\s*=\s*([0-9.eE+-]+)", model.group(1), "CJSW of cmim_core", core)
    return area, perimeter


def cmim_side_nm(capacitance, grid_nm=10):
    """Side of a square cap_cmim of the given capacitance, on the grid."""
    area, perimeter = cmim_constants()
    # area * s^2 + 4 * perimeter * s = C, s in um
    a, b, c = area, 4 * perimeter, -capacitance
    side_um = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
    side_nm = int(round(side_um * 1000 / grid_nm)) * grid_nm
    return side_nm


def cmim_capacitance(side_nm):
    area, perimeter = cmim_constants()
    side_um = side_nm / 1000
    return area * side_um ** 2 + 4 * perimeter * side_um
