# ----------------------------------------------------------------------------
# ptap_ring.py  closed, contacted ptap rings strapped to vss
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# The tests load this script by its path, so its own folder is put on the
# path for the shared module beside it.
FOLDER = str(Path(__file__).resolve().parent)
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)

import rings  # noqa: E402
from rings import (  # noqa: E402, F401
    ACTIV, CONT, CONTACT_OFF, CONTACT_REACH_UM, DRAWING, GATPOLY, METALS, NO_CONTACTS,
    NO_LOOP, NWELL, PSD, SPARSE, RuleError,
)

# ============================================================================
# Violations
# ============================================================================
RULE   = "ptap ring"
SUPPLY = "vss"
TAP    = "substrate tap"

PTAP = rings.Rule(RULE, "ptap_ring.py", "NMOS gate", "closed ptap ring", TAP, SUPPLY)

GATE_OUTSIDE    = "NMOS gate outside every closed ptap ring"
RING_UNSTRAPPED = rings.ring_unstrapped(SUPPLY)
TAP_UNSTRAPPED  = rings.tap_unstrapped(TAP, SUPPLY)
NO_SUPPLY_TEXT  = rings.no_supply_text(SUPPLY)
SUPPLY_TEXT_OFF = rings.supply_text_off(SUPPLY)


# ============================================================================
# Shapes
# ============================================================================
def ptap_taps(geometry):
    # GatPoly is cut out as in the kit's LVS, so a gate across a ring opens it.
    pactiv = geometry.region(ACTIV) & geometry.region(PSD)
    return (pactiv - geometry.region(NWELL) - geometry.region(GATPOLY)).merged()


def nmos_gates(geometry):
    gates = geometry.region(GATPOLY) & geometry.region(ACTIV)
    return (gates - geometry.region(PSD) - geometry.region(NWELL)).merged()


# ============================================================================
# Checks
# ============================================================================
def check(gds, cell):
    geometry = rings.read_cell(gds, cell)
    taps = ptap_taps(geometry)
    gates = nmos_gates(geometry)
    cont = geometry.region(CONT)
    metal1 = geometry.region((METALS["Metal1"], DRAWING))
    closed = rings.closed_rings(taps)
    reach = round(CONTACT_REACH_UM / geometry.dbu)
    faults = []

    # gates in ring holes
    for gate in gates.not_inside(rings.ring_holes(closed)).each():
        faults.append((GATE_OUTSIDE, gate.bbox()))

    # ring contacts and Metal1
    for ring in closed:
        faults += rings.ring_faults(ring, cont, metal1, reach)

    # metal path to vss
    faults += rings.supply_faults(geometry, taps, cont, TAP, SUPPLY)

    return rings.report(geometry, PTAP, faults, gates.count(), len(closed), taps.count())


def violations(gds, cell):
    return check(gds, cell).violations


def main(arguments):
    return rings.main(arguments, PTAP, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
