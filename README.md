# gonlay

gonlay is a Python layout library for IHP SG13G2 analog blocks. Sized SPICE netlists are turned
into DRC- and LVS-clean cells on laygo2 templates and grids, and the cells are characterised with
ngspice over corners and mismatch after extraction. The first block is a stray-insensitive
switched-capacitor integrator with a folded-cascode OTA, clocked at 50 kHz for microwatt sensor
front ends. Its first cell, the common-centroid capacitor array `cap_cc` that sets the gain
C1/C2, is drawn and signed off now. The other cells are listed in `signoff/pending`.

## 1 Set-up

Two commands do all set-up on a fresh machine, from the root of a clone.

| command       | what it does |
|---------------|--------------|
| `make signoff` | the main job: makes the environment, draws every layout and netlist, runs `signoff run` on both configurations and prints `signoff/pending` |
| `make test`    | makes the environment, draws every layout and netlist and runs the tests (pytest) |

`.ci/run` calls the same targets, installs the system packages they need, and prints the time
of each step.

The tools below are needed on the machine. The Python packages are pinned in
`requirements.txt` and installed into `.venv` by the Makefile.

| tool | use |
|------|-----|
| `signoff` | the project's sign-off (DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction and the specification over corners and mismatch) |
| Python 3.12 or later | called by path, `/usr/bin/python3` by default (`make PYTHON=...` to change it) |
| KLayout | realises layouts with the kit's SG13_dev PCells (`klayout -zz -r`) |
| ngspice | the project's own simulations, one thread per run |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` defaulting to `/opt/pdk` |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which holds every row, cell, fault and view of
the specification that is not built or not met yet, each with its reason.

## 2 Capacitor array

`gonlay prim capcc --ratio 1:1 --dummy-ring -o build/cap_cc` writes `build/cap_cc.gds`, the
schematic `build/cap_cc.spice` and a summary `build/cap_cc.json`. C1 and C2 are taken from
`designs/integrator.yaml` (1 pF each in 4 units). Each unit is a square cap_cmim of 12.86 um
(250.1 fF from 1.5 fF/um2 and 0.04 fF/um of the kit's typical model), so every unit has the same
area-to-perimeter ratio. The core is the checkerboard below, symmetric under a half turn, so both
centroids coincide at the centre. A ring of 16 dummy units with both plates on vss surrounds it.

    D D D D D D
    D B A B A D
    D A B A B D
    D D D D D D

The ports are listed below in the order of the subcircuit. The top plate (PLUS) of every unit
comes first in the schematic.

| port      | layer     | connection |
|-----------|-----------|------------|
| c1_top    | TopMetal1 | top plates of C1, through TopMetal2 tracks above each row |
| c1_bottom | Metal3    | bottom plates of C1, through Metal4 tracks below each row |
| c2_top    | TopMetal1 | top plates of C2 |
| c2_bottom | Metal3    | bottom plates of C2 |
| vss       | Metal5    | both plates of every dummy, strapped around the ring |

Every unit has the same plate wiring. A top plate is taken up by a TopMetal1 tab to its TopMetal2
track and a bottom plate down by a Metal5 tab to its Metal4 track. The two kinds of track lie in
separate parts of the channel between rows, so the wiring capacitance between the plates of one
capacitor is small and nearly the same for C1 and C2. The bottom-plate trunks are on the left and
the top-plate trunks on the right. Other ratios (for example `--ratio 1:2` or `--ratio 2:3`) are
drawn the same way. A pair of unit counts that are both odd has no common centroid and is
refused.

## 3 Measured figures

The figures below are from `signoff run signoff/prims.toml` at commit 9004b38, on the extracted
netlist, over the typ, slow and fast corners at -40, 27 and 85 C, with 40 fixed-seed mismatch
samples at typ.

| row             | limit            | worst      | where            |
|-----------------|------------------|------------|------------------|
| cap_ratio_error | -0.2 to 0.2 %    | 0.0096 %   | fast, -40 C      |
| cap_ratio_sigma | at most 0.1 %    | 0.0583 %   | typ, 40 samples  |
| cap_cc area     | none             | 9015 um2   | layout           |

The systematic error comes from the plate-to-plate wiring capacitance of each capacitor in the
extraction (4.751 fF for C1 and 4.664 fF for C2). By hand, 0.087 fF over 1005 fF gives
0.0087 % at typ and 0.0096 % at fast (cap_cmim at 0.9 times typical), which is what the
simulation prints. The sigma agrees with 1 % / sqrt(area) per unit, which gives
sqrt(2) x 1 % / sqrt(4 x 165.4 um2) = 0.055 % for the ratio.

The wiring capacitance of the same extraction is listed below by net pair (185.4 fF in all).
Magic leaves the substrate of cap_cc untied, because the cell has no substrate tap.

| nets                   | fF    | nets                    | fF    |
|------------------------|-------|-------------------------|-------|
| c1_bottom to c1_top    | 4.75  | c2_bottom to c2_top     | 4.66  |
| c1_bottom to c2_bottom | 28.01 | c1_top to c2_top        | 15.87 |
| c1_bottom to c2_top    | 0.89  | c1_top to c2_bottom     | 0.82  |
| c1_bottom to substrate | 15.09 | c2_bottom to substrate  | 15.08 |
| c1_top to substrate    | 10.84 | c2_top to substrate     | 13.45 |
| c1_bottom to vss       | 2.57  | c2_bottom to vss        | 2.90  |
| c1_top to vss          | 3.89  | c2_top to vss           | 3.45  |
| substrate to vss       | 63.09 |                         |       |

The cap_ratio bench drives one capacitor at a time and reads only its own bottom plate, so the
couplings between C1 and C2 do not enter its figure. In sc_core they will, depending on which
plates face the virtual ground. The two cross terms between a top and a bottom plate are each
about 0.09 % of 1 pF, and the bottom-plate pair couples 28 fF through the adjacent Metal4
tracks and Metal3 trunks.

## 4 Layout of the repository

The folders are used as below.

| folder         | contents |
|----------------|----------|
| gonlay/tech    | SG13G2 layers, rule values with their rule names, track grids and via templates |
| gonlay/klayout | scripts run by `klayout -zz -r` (harvest, realise) and their callers |
| gonlay/prim    | primitive generators (capcc) and the common-centroid patterns |
| gonlay/size    | kit constants read from the model files |
| gonlay/sim     | the project's own ngspice runs (headers, run folders, one thread each) |
| designs        | designer's choices |
| cells          | committed schematics, generated ones marked with their generator |
| benches        | ngspice decks shared by signoff and the tests |
| signoff        | configurations, the locked limits and `pending` |
| doc            | the table of the design review |
| tests          | pytest, with own inputs in tests/cases |
