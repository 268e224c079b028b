# ----------------------------------------------------------------------------
# cli.py  the gonlay command
# ----------------------------------------------------------------------------
import argparse
import shlex
import sys

from . import design as design_file
from .errors import GonlayError


def command_line():
    """The command as typed, for the headers of generated files."""
    return "gonlay " + " ".join(shlex.quote(word) for word in sys.argv[1:])


def prim_capcc(args):
    from . import kit
    from .prim import capcc
    from .tech import load

    kit.kit_root()
    design = design_file.load(args.design)
    c1_f = design_file.number(design, "capacitors", "c1_f", source=args.design)
    units = args.units if args.units is not None else int(design_file.number(design, "capacitors", "c1_units",
                                                                             source=args.design))
    gap = int(design_file.number(design, "capacitors", "unit_gap_nm", source=args.design))
    command = command_line()
    array = capcc.plan(args.ratio, units, c1_f, args.dummy_ring, unit_gap_nm=gap, cell=args.cell,
                       command=command)
    gds = capcc.build(array, load(), args.output, args.cache)
    print(f"{array.cell}: C1 {array.counts[0]} units, C2 {array.counts[1]} units of "
          f"{array.side_nm / 1000:g} um, {gds}")


def prim_pair(args):
    from . import kit
    from .prim import pair
    from .tech import load

    kit.kit_root()
    command = command_line()
    plan = pair.plan(args.sizing, pattern=args.interdigitate, guard=args.guard, units=args.units,
                     w_um=args.w, l_um=args.l, cell=args.cell, command=command)
    gds = pair.build(plan, load(), args.output, args.cache)
    print(f"{plan.cell}: {plan.units} units per device of {plan.unit_nm / 1000:g}/{plan.length_nm / 1000:g} um "
          f"in D{plan.order}D, {plan.guard} ring, {gds}")


def prim_mirror(args):
    from . import kit
    from .prim import mirror
    from .tech import load

    kit.kit_root()
    command = command_line()
    plan = mirror.plan(args.sizing, kind=args.type, ratio=args.ratio, cascode=args.cascode, dummies=args.dummies,
                       role=args.role, units=args.units, cascode_ratio=args.cascode_ratio, replica=args.replica,
                       gate=args.cascode_gate, w_um=args.w, l_um=args.l, cascode_w_um=args.cascode_w,
                       cascode_l_um=args.cascode_l, rows=args.rows, cell=args.cell, command=command)
    output = args.output or f"build/{plan.cell}"
    gds = mirror.build(plan, load(), output, args.cache)
    ratio = ":".join(str(device.units) for device in plan.devices)
    cascode = f", cascodes {plan.gate} in {plan.cascode_order}" if plan.cascode else ""
    print(f"{plan.cell}: {plan.kind} {ratio} units of {plan.unit_nm / 1000:g}/{plan.length_nm / 1000:g} um "
          f"in {plan.order}{cascode}, dummies {plan.dummies} per end, {plan.guard} ring, {gds}")


def prim_tgate(args):
    from . import kit
    from .prim import tgate
    from .tech import load

    kit.kit_root()
    command = command_line()
    gate = tgate.plan(args.sizing, position=args.position, w_ratio=args.w_ratio, half_dummies=args.half_dummies,
                      w_um=args.w, l_um=args.l, cell=args.cell, command=command)
    output = args.output or f"build/{gate.cell}"
    gds = tgate.build(gate, load(), output, args.cache)
    pmos = f", PMOS {gate.wp_nm / 1000:g} um" if gate.wp_nm else ", NMOS only"
    dummies = "half-width dummies" if gate.dummies else "no dummies"
    served = " ".join(gate.positions) or "none of the sizing's (sizes differ)"
    print(f"{gate.cell}: positions {served}, NMOS {gate.wn_nm / 1000:g} um{pmos}, "
          f"L {gate.length_nm / 1000:g} um, {dummies}, {gds}")


def block_ota_fc(args):
    from . import kit
    from .block import ota_fc
    from .tech import load

    kit.kit_root()
    command = command_line()
    gds, summary = ota_fc.build(args.source, args.sizing, args.output, load(), args.cache, command, rows=args.rows,
                                design_path=args.design)
    rows = summary["bias_rows"]
    print(f"{summary['cell']}: {len(summary['leaves'])} leaves, {summary['width_um']:g} x {summary['height_um']:g} um "
          f"({summary['area_um2']:g} um2, aspect {summary['aspect']:g}), bias mirror in {rows['rows']} rows "
          f"({rows['from']}), {gds}")


def block_sc_core(args):
    from . import kit
    from .block import sc_core
    from .tech import load

    kit.kit_root()
    command = command_line()
    gds, summary = sc_core.build(args.sizing, args.design, args.output, load(), args.cache, command,
                                 floorplan_path=args.floorplan)
    print(f"{summary['cell']}: {len(summary['leaves'])} leaves, {summary['width_um']:g} x {summary['height_um']:g} um "
          f"({summary['area_um2']:g} um2, aspect {summary['aspect']:g}), {len(summary['crossings'])} phase "
          f"crossings of vg and C1's top plate, {summary['unshielded']} unshielded, {gds}")
    capacitors = summary["capacitors"]
    if capacitors["c2_units"] != capacitors["c2_units_sized"]:
        print(f"sc_core: note: C1:C2 is drawn {capacitors['c1_units']}:{capacitors['c2_units']} units, and the "
              f"sizing's cs and ci ask for {capacitors['c1_units']}:{capacitors['c2_units_sized']}")


def block_integrator(args):
    from . import kit
    from .block import integrator
    from .tech import load

    kit.kit_root()
    command = command_line()
    gds, summary = integrator.build(args, load(), command)
    lengths = summary["net_length_um"]
    print(f"{summary['cell']}: ota_fc and sc_core, {summary['width_um']:g} x {summary['height_um']:g} um "
          f"({summary['area_um2']:g} um2, aspect {summary['aspect']:g}), vg {lengths['vg']:g} um of "
          f"{sum(lengths.values()):g} um of top-level wiring, {summary['unshielded']} unshielded phase "
          f"crossings of vg, {gds}")


def size_integrator(args):
    from . import kit
    from .size import integrator

    kit.kit_root()
    command = command_line()
    integrator.size(args, command)


def parser():
    top = argparse.ArgumentParser(prog="gonlay", description="SG13G2 analog layout on laygo2")
    commands = top.add_subparsers(dest="command", required=True)

    prim = commands.add_parser("prim", help="draw a primitive cell")
    prims = prim.add_subparsers(dest="primitive", required=True)
    capcc = prims.add_parser("capcc", help="common-centroid capacitor pair")
    capcc.add_argument("--ratio", required=True, help="C1:C2 in units, for example 1:1")
    capcc.add_argument("--units", type=int, help="units of C1 (default: the design's c1_units)")
    capcc.add_argument("--dummy-ring", action="store_true", help="surround the array with dummy units on vss")
    capcc.add_argument("--design", default="designs/integrator.yaml")
    capcc.add_argument("--cell", default="cap_cc")
    capcc.add_argument("--cache", default="build/templates", help="harvested template cache")
    capcc.add_argument("-o", "--output", required=True, help="output prefix; .gds, .spice and .json are written")
    capcc.set_defaults(run=prim_capcc)

    pair = prims.add_parser("pair", help="interdigitated NMOS input pair in a guard ring")
    pair.add_argument("--interdigitate", help="unit pattern of devices A and B, for example ABBA "
                      "(default: the sizing's order)")
    pair.add_argument("--guard", default="ptap", help="guard ring kind (ptap)")
    pair.add_argument("--sizing", default="build/size/integrator.json", help="devices section of gonlay size")
    pair.add_argument("--units", type=int, help="units per device (default: the sizing's)")
    pair.add_argument("--w", type=float, help="width of one unit in um (default: the sizing's)")
    pair.add_argument("--l", type=float, help="gate length in um (default: the sizing's)")
    pair.add_argument("--cell", default="pair")
    pair.add_argument("--cache", default="build/templates", help="harvested template cache")
    pair.add_argument("-o", "--output", default="build/pair", help="output prefix; .gds, .spice and .json are written")
    pair.set_defaults(run=prim_pair)

    mirror = prims.add_parser("mirror", help="current mirror with one reference, optional cascodes, in a guard ring")
    mirror.add_argument("--type", default="nmos", choices=["nmos", "pmos"],
                        help="nmos in a ptap ring, pmos in an n-well with an ntap ring")
    mirror.add_argument("--ratio", help="reference:output:... in units, for example 1:2 (default: the sizing's units)")
    mirror.add_argument("--units", type=int, help="units of the reference under --ratio (default: the sizing's)")
    mirror.add_argument("--cascode", action="store_true", help="add a cascode row in the same order")
    mirror.add_argument("--cascode-ratio", help="unit ratio of the cascode row (default: --ratio)")
    mirror.add_argument("--cascode-gate", help="stacked (gates on ref) or port (gates on cg) "
                        "(default: the sizing's)")
    mirror.add_argument("--replica", type=int, help="diode-connected cascode units on cg, sources on rep")
    mirror.add_argument("--dummies", type=int, default=1, help="dummy units at each end of each row")
    mirror.add_argument("--rows", type=int, default=1, help="rows that the mirror row and its cascode row "
                        "each fold into, in a two-dimensional common-centroid order")
    mirror.add_argument("--role", help="devices section role (default: bias for nmos, fold for pmos)")
    mirror.add_argument("--sizing", default="build/size/integrator.json", help="devices section of gonlay size")
    mirror.add_argument("--w", type=float, help="unit width in um (default: the sizing's)")
    mirror.add_argument("--l", type=float, help="gate length in um (default: the sizing's)")
    mirror.add_argument("--cascode-w", type=float, help="cascode unit width in um (default: the sizing's)")
    mirror.add_argument("--cascode-l", type=float, help="cascode gate length in um (default: the sizing's)")
    mirror.add_argument("--cell", help="cell name (default: mirror for nmos, mirror_p for pmos)")
    mirror.add_argument("--cache", default="build/templates", help="harvested template cache")
    mirror.add_argument("-o", "--output", help="output prefix (default: build/CELL)")
    mirror.set_defaults(run=prim_mirror)

    tgate = prims.add_parser("tgate", help="transmission gate with half-width dummies in guard rings")
    tgate.add_argument("--position", default="s1", help="switch position of the sizing: s1, s2, s3, s4 or reset "
                       "(default: s1, the input switch)")
    tgate.add_argument("--w-ratio", type=float, help="PMOS over NMOS width (default: the sizing's)")
    tgate.add_argument("--half-dummies", action="store_true",
                       help="a half-width dummy on the opposite phase at each side of each device")
    tgate.add_argument("--sizing", default="build/size/integrator.json", help="devices section of gonlay size")
    tgate.add_argument("--w", type=float, help="NMOS width in um (default: the sizing's)")
    tgate.add_argument("--l", type=float, help="gate length in um (default: the sizing's)")
    tgate.add_argument("--cell", help="cell name (default: the sizing's cell of the position)")
    tgate.add_argument("--cache", default="build/templates", help="harvested template cache")
    tgate.add_argument("-o", "--output", help="output prefix (default: build/CELL)")
    tgate.set_defaults(run=prim_tgate)

    block = commands.add_parser("block", help="draw a block from its leaves")
    blocks = block.add_subparsers(dest="block", required=True)
    ota = blocks.add_parser("ota_fc", help="the folded-cascode OTA from its sized netlist")
    ota.add_argument("--from", dest="source", required=True, help="sized netlist, for example build/ota_fc.spice")
    ota.add_argument("--sizing", default="build/size/integrator.json", help="devices section of gonlay size")
    ota.add_argument("--rows", type=int, help="rows that the bias mirror folds into (default: the design's "
                     "ota.block_rows, else the fewest that keep the block within 3:1)")
    ota.add_argument("--design", default="designs/integrator.yaml")
    ota.add_argument("--cache", default="build/templates", help="harvested template cache")
    ota.add_argument("-o", "--output", default="build/block/ota_fc", help="output prefix; .gds, .spice and .json")
    ota.set_defaults(run=block_ota_fc)

    core = blocks.add_parser("sc_core", help="C1 and C2 in their common-centroid array with the five switches")
    core.add_argument("--sizing", default="build/size/integrator.json",
                      help="devices and switches sections of gonlay size")
    core.add_argument("--design", default="designs/integrator.yaml")
    core.add_argument("--floorplan", help="track order and switch sides (default: the built-in floorplan)")
    core.add_argument("--cache", default="build/templates", help="harvested template cache")
    core.add_argument("-o", "--output", default="build/block/sc_core", help="output prefix; .gds, .spice and .json")
    core.set_defaults(run=block_sc_core)

    whole = blocks.add_parser("integrator", help="ota_fc and sc_core side by side, joined at the top level")
    whole.add_argument("--sizing", default="build/size/integrator.json",
                       help="devices and switches sections of gonlay size")
    whole.add_argument("--design", default="designs/integrator.yaml")
    whole.add_argument("--ota-from", default="build/ota_fc.spice", help="sized netlist of the OTA")
    whole.add_argument("--ota-layout", default="build/block/ota_fc.gds", help="ota_fc as make builds it")
    whole.add_argument("--core-layout", default="build/block/sc_core.gds", help="sc_core as make builds it")
    whole.add_argument("--ota-schematic", default="cells/ota_fc.spice", help="ota_fc's committed schematic")
    whole.add_argument("--core-schematic", default="cells/sc_core.spice", help="sc_core's committed schematic")
    whole.add_argument("--cache", default="build/templates", help="harvested template cache")
    whole.add_argument("-o", "--output", default="build/block/integrator", help="output prefix; .gds, .spice and "
                       ".json")
    whole.set_defaults(run=block_integrator)

    size = commands.add_parser("size", help="hand analysis and sizing")
    sized = size.add_subparsers(dest="block", required=True)
    integrator = sized.add_parser("integrator", help="the SC integrator's folded-cascode OTA")
    integrator.add_argument("--cs", required=True, help="sampling capacitor C1, for example 1p")
    integrator.add_argument("--ci", required=True, help="integrating capacitor C2, for example 1p")
    integrator.add_argument("--fc", required=True, help="clock frequency, for example 50k")
    integrator.add_argument("--eps", required=True, help="static and settling error, for example 1e-3")
    integrator.add_argument("--itot", required=True, help="supply current budget, for example 3u")
    integrator.add_argument("--design", default="designs/integrator.yaml")
    integrator.add_argument("--cache", default="build/size", help="kit constants and comparison runs")
    integrator.add_argument("--netlist", default="build/ota_fc.spice")
    integrator.add_argument("--json", default="build/size/integrator.json")
    integrator.set_defaults(run=size_integrator)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except GonlayError as error:
        print(f"gonlay: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
