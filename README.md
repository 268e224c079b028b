# gonlay

gonlay is a Python layout library for IHP SG13G2 analog blocks. Sized SPICE netlists are turned
into DRC- and LVS-clean cells on laygo2 templates and grids, and the cells are characterised with
ngspice over corners and mismatch after extraction. The first block is a stray-insensitive
switched-capacitor integrator with a folded-cascode OTA, clocked at 50 kHz for microwatt sensor
front ends. The common-centroid capacitor array `cap_cc` that sets the gain C1/C2, the
OTA's input pair `pair`, its cascoded current mirrors `mirror` and `mirror_p`, the
integrator's switches `tgate`, `tgate_vg` and `tgate_reset`, the OTA itself, `ota_fc`, and the
switched-capacitor core `sc_core`, and the `integrator` that joins the two are drawn and signed
off now. The OTA is sized by `gonlay size` and drawn by `gonlay block ota_fc` from its sized
netlist, `gonlay block sc_core` draws the capacitors and switches of the integrator as one
block, and `gonlay block integrator` joins both blocks. The switches are sized by the same command, which divides the per-cycle offset at zero input among the OTA,
the switches' charge and leakage, and checks the step error of the assembled schematic. The other cells are listed in `signoff/pending`.

## 1 Set-up

Two commands do all set-up on a fresh machine, from the root of a clone.

| command       | what it does |
|---------------|--------------|
| `make signoff` | the main job: makes the environment, draws every layout and netlist, runs `signoff run` on both configurations and prints `signoff/pending` |
| `make test`    | makes the environment, draws every layout and netlist and runs the tests (pytest) |

`.ci/run` calls the same targets, installs the system packages they need, and prints the time
of each step.

`make test` runs pytest with one worker per core that the process may use (pytest-xdist), and
the tests read what make has built. Each worker starts from a copy of the harvested templates,
the OTA block and the switch cells are read from `build/` where a test's inputs are make's, and
each planted fault is built once in a copy of the project and shared by the tests that judge it.
A missing build output fails the test that needs it and names the file.

The `.ci/run` of commit 9685aad on a clean clone under `taskset -c 0,1` passed in 1143 s, with
the step times below against the budgets of the plan. The same steps ran up to 40 % longer in
later runs on the same machine (the build 315 s at 9803bb9 and 410 s at daf4d37), so the build
is about at its budget and the tests are over theirs, and both are listed in
`signoff/pending`.

| step | time | budget |
|------|------|--------|
| environment | 12 s | 5 min |
| layouts and netlists | 289 s | 5 min |
| tests (1306, two workers) | 442 s | 10 core-minutes |
| guard-ring rules | 4 s | |
| `signoff run signoff/prims.toml` | 73 s | 15 core-minutes |
| `signoff run signoff/integrator.toml`, with faults | 323 s | 35 core-minutes |

The row gain_error_mismatch (section 6.5) added 40 extracted int_step runs to the integrator's
signoff. The `.ci/run` of commit 4c67ca1 passed in 1623 s, with 290 s for the layouts and
netlists, 703 s for the tests (1335, two workers) and 508 s (17 core-minutes) for `signoff run
signoff/integrator.toml`, of which the spec check took 340 s and the faults 166 s, and both
signoff runs ended in SIGNOFF PASS. The same steps took up to twice as long on slower hosts
(the build 676 s, the tests 902 s and the integrator's signoff 1089 s at bd13a47).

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

At commit b02bd56 the channel tracks, tabs and trunks moved onto laygo2 routing grids, and a
track end now reaches half the track width past its via instead of the via pad. The CI run of
that commit (`.ci/run` on a clean clone under `taskset -c 0,1`) gave 0.0097 % at fast, -40 C
(0.0087 % at typ) for cap_ratio_error, the same sigma and area, and 185.4 fF of wiring
capacitance. The net-pair table below is from commit 9004b38.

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

## 4 Folded-cascode OTA

`gonlay size integrator --cs 1p --ci 1p --fc 50k --eps 1e-3 --itot 3u` sizes the OTA and writes
the subcircuit `ota_fc` (ports `vdd vss ibias inp inn out`) to `build/ota_fc.spice` and every
prediction, budget line and device size to `build/size/integrator.json`. Make runs it before
signoff. The circuit has an NMOS input pair with a cascoded tail, PMOS folding sources with PMOS
cascodes, and an NMOS cascode mirror load with a single-ended output. Every bias is made inside
the cell from ibias, which is sunk into a stacked diode pair that also gives the NMOS cascode
gate. A triode PMOS under a replica of the PMOS cascode holds the folding sources at a Vsd of
about 0.17 V, which leaves room for the output to swing 0.2 V either side of vcm at 1.08 V.

The designer's choices are in the `ota` section of `designs/integrator.yaml`: vcm of 0.55 V,
ibias of 250 nA in 6 units of 41.7 nA, a 500 nA tail, 83 nA in each output branch and a gm/Id
for every role. `gonlay size` takes each width from its role's gm/Id at tt and 27 C and chooses
the lengths of the folding sources, both cascodes and the load from the lists in the design
file. The bias mirror takes the shortest length of its list whose predicted ratio sigma, from
the Pelgrom constant and gm/Id at tt and -40 C, is within 0.8 of mirror_ratio_sigma, and the
folding sources are held to the same share of mirror_p's stretch row. A size given under `ota.fixed` is taken as given, and when it makes a row unreachable the
netlist is still written and the miss is listed. The sizes of the run below are given in the
following table, with W and L per unit.

| role | kind | W/L (um) | units | order |
|------|------|----------|-------|-------|
| pair | nmos | 3.53/4, two fingers | a 2, b 2 | ABBA |
| bias | nmos | 1.53/10 | reference 6, tail 12, PMOS reference 2, generator 1 | TRTTPRTTRTGTRTTRPTTRT |
| bias_cascode | nmos | 0.31/8 | as bias | as bias |
| fold | pmos | 1.69/8 | reference 2, a 8, b 8 | ABABRABABBABARBABA |
| fold_cascode | pmos | 4.23/4 | reference 2, a 2, b 2, replica 1 | ABRVRBA |
| generator | pmos | 0.32/10 | triode 1 | T |
| load | nmos | 0.51/4 | a 2, b 2 | ABBA |
| load_cascode | nmos | 2.41/8 | a 2, b 2 | ABBA |

The widths and lengths come from tables of gm/Id, gm/gds, Vgs, the saturation voltage and the
capacitances of sg13_lv_nmos and sg13_lv_pmos over L, Vds, Vsb, three process corners and three
temperatures. They are made by 54 small ngspice runs and cached under `build/size` with a digest
of the model files in the key. Lengths stay inside the models' stated range of 0.13 to 10 um.
The Pelgrom constants come from 500 mismatch pairs per device (3.70 mV um for the NMOS and
2.10 mV um for the PMOS, against 3.9 and 2.2 in the kit's mismatch file).

## 5 Budget and its check by simulation

The budget below is printed by `gonlay size` at commit 5152d1e, from the relations of the
lecture notes and the locked limits. alpha = C2/(C1 + C2 + Cin) is 0.487 with the OTA's 54.6 fF,
so 1/(alpha eps) asks for 66.25 dB, and the gain error row leaves 1/(alpha A0) what 0.4 mV of
per-cycle offset does not use, which asks for 56.71 dB with vout at vcm +- 0.2 V. The measured
column is the same schematic in ngspice.

| row | figure | worst point | predicted | measured | limit |
|-----|--------|-------------|-----------|----------|-------|
| ota_dc_gain | A0 at vcm | ff, 85 C, 1.32 V | 71.6 dB | 71.0 dB | at least 60 dB |
| static error | A0 at vcm and vcm +- 0.2 V | ff, 85 C, 1.08 V, vout + 0.2 V | 66.9 dB | 69.3 dB | at least 66.25 dB |
| gain_error | A0 at vcm +- 0.2 V | ss, -40 C, 1.08 V, vout - 0.2 V | 61.3 dB | 58.6 dB | at least 56.71 dB |
| phase_margin | phase-2 loop | ff, -40 C, 1.32 V | 76.9 deg | | at least 55 deg |
| dynamic error | GBW with the phase-2 load | ss, 85 C, 1.08 V | 611 kHz | | at least 226 kHz |
| ota_offset_sigma | pair and loads | tt, 27 C | 1.26 mV | 1.25 mV | at most 2 mV |
| pair_offset_sigma | pair alone | tt, 27 C | 0.98 mV | | at most 1.2 mV, 0.8 of the row |
| mirror_ratio_sigma | bias mirror, reference to tail | tt, -40 C | 1.49 % | | at most 1.6 %, 0.8 of the row |
| mirror_p_ratio_sigma | folding sources, reference to side a | tt, -40 C | 1.09 % | | at most 1.6 %, 0.8 of the stretch row |
| supply_current | OTA with ibias | every corner | 1.04 uA | 1.05 uA | at most 2.25 uA, 0.75 of --itot |

Before it writes anything, `gonlay size` simulates the sized schematic at tt, 27 C and 1.2 V
and at the three hardest points: ota_ac with vout at vcm and 0.2 V either side, ota_mc nominal
for the systematic offset and the supply current, 40 fixed-seed mismatch samples at typ, and
benches/ota_loop.sp, a design bench with ideal C1 and C2 around the OTA in phase 2. Each
prediction is printed beside its measurement and tolerance, and one outside its tolerance is
listed. The gain is shown below, and the other figures of the same run agree within these
bounds: phase margin 1.7 deg, loop crossover 10 %, systematic offset 0.05 mV and supply current
0.7 %. The two mirror sigmas are measured by signoff on the drawn cells (section 8).

| point | predicted A0 (dB), vcm - 0.2, vcm, vcm + 0.2 V | measured A0 (dB) | phase margin, predicted and measured (deg) |
|-------|------------------------------------------------|------------------|--------------------------------------------|
| tt, 27 C, 1.2 V | 73.6, 75.4, 76.5 | 74.3, 75.7, 76.7 | 78.1, 76.4 |
| ss, -40 C, 1.08 V | 61.3, 76.1, 76.4 | 58.6, 76.7, 76.8 | 77.8, 76.4 |
| ff, 85 C, 1.32 V | 69.9, 71.6, 73.2 | 68.6, 71.0, 72.7 | 78.3, 77.0 |
| ff, 85 C, 1.08 V | 69.6, 71.2, 66.9 | 68.3, 70.4, 69.3 | 78.3, 77.1 |

The gain model reads gm and gds from the tables at the predicted node voltages and takes
A0 = gm1 (R_up || R_down). It is least sure where an output cascode runs out of Vds, which is
why the two ends of the swing at 1.08 V differ most. The thinnest real margin is the gain at
ss, -40 C with vout at vcm - 0.2 V, 58.6 dB against 56.71 dB, where the tail cascode also runs
short of Vds and the output branches carry more current than planned.

`signoff run signoff/integrator.toml` holds the schematic to the OTA's rows until the layout
exists. At commit 5152d1e it gave ota_dc_gain/schematic 70.96 dB at worst (fast, 85 C) and
ota_offset_sigma/schematic 1.266 mV at worst (typ, 85 C, 40 samples), both met. Since the pair
is drawn with two fingers per unit and the generator at 0.32/10 um (section 9), the same
`gonlay size` run in the `.ci/run` of commit d64fe64 measures 58.37 dB for gain_error and
1.504 mV for ota_offset_sigma on its 40 samples, against 1.26 mV predicted and inside the
prediction's 30 % tolerance. Section 9 gives signoff's figures of the drawn block.

## 6 Switches and the per-cycle offset

The integrator has five switches. s1 and s2 drive C1's bottom plate from vin and vcm, and s3 and
s4 take C1's top plate to vcm in phase 1 and to the virtual ground vg in phase 2. The reset gate
lies across C2, and a sixth gate, s3r, holds C1's top plate at vcm during reset (section 10).
Each switch has a dummy of half its width at each side, with source and drain
shorted and the gate on the opposite phase, so that the dummy takes back the channel charge that
the switch releases. `gonlay size` sizes the switches after the OTA and writes their sized
schematics to `build/size/tgate.spice`, `build/size/tgate_vg.spice` and
`build/size/tgate_reset.spice`. The ports of every switch cell are `a b clk clkb vdd vss`, b being
the capacitor or vg side.

The sizes of the run below are listed in the following table. s3, s4 and the reset gate are
fixed in `designs/integrator.yaml` (section 6.5), and s3r takes the reset gate's cell.

| position | between | phase | cell | Wn/Wp/L (um) | dummies per side (um) |
|----------|---------|-------|------|--------------|-----------------------|
| s1 | vin and C1 bottom | p1 | tgate | 1.02/3.56/0.13 | n 0.51, p 1.78 |
| s2 | C1 bottom and vcm | p2 | tgate | 1.02/3.56/0.13 | n 0.51, p 1.78 |
| s3 | C1 top and vcm | p1 | tgate_vg | 1.5/-/0.13 | n 0.75 |
| s4 | C1 top and vg | p2 | tgate_vg | 1.5/-/0.13 | n 0.75 |
| reset | vg and vo | rst | tgate_reset | 0.6/-/0.13 | n 0.3 |

### 6.1 Sizing

The input switches must settle C1 to 0.05 % within a tenth of the 10 us phase, which allows
131.6 kohm, and the locked tgate_ron_peak row allows 100 kohm. `gonlay size` takes the smaller,
keeps 0.9 of it for the prediction and the wiring, and chooses the least NMOS width on a 0.02 um
grid (so that every dummy lies on the 10 nm grid) with Wp = 3.5 Wn. The peak lies at ss, -40 C
and 1.08 V with the input near vcm, where it is predicted at 88.9 kohm for 1.02 um.

s3, s4 and the reset gate only ever see vcm. s3 and s4 settle in series with s1 over the whole
phase, so they are held to 600 kohm at vcm at every condition (0.95 of it for the prediction),
and they are sized for leakage as well. The reset gate has the whole reset to settle in and is
held to its own row (section 6.4). Open at 85 C, a PMOS junction in its n-well feeds a node at
vcm 3.2 pA per um of width (4.6 pA at 1.32 V), and a CMOS gate of 1/3.5 um drifted the
integrator by -1.94 mV per cycle at ff, 1.32 V and 85 C in the design review (DR-22). An NMOS
gate leaks mostly through its oxide, in either state and whether hot or cold. When the design
file leaves the vg-side positions free, `gonlay size` keeps every gate of the design's lists
(NMOS alone or with an equal PMOS, 0.6 to 1.0 um, L 0.13 or 0.2 um) that meets the Ron share,
runs the three smallest on the zero-input integrator at ff and 1.32 V at -40 and 85 C, and
keeps the one that drifts least. The widths chosen from and the share are in
`designs/integrator.yaml`, and a size given under `switches.fixed` is taken as given. The
design fixes s3, s4 and the reset gate there, for the threshold mismatch of section 6.5.

The zero-input integrator cannot see how far a step is carried over in phase 2. At the start of
phase 2 of a negative step, C1's top plate jumps about 0.2 V above vg, and s4, with its source on
vg, conducts near its threshold at ss, -40 C and 1.08 V. With the OTA's low bandwidth there the
transfer ends short, and a 0.74 um gate left the -0.2 V steps -0.78 % short against the 0.5 %
gain-error row (DR-24). `gonlay size` therefore runs `benches/int_step_sized.sp`, the
integrator of the sized OTA, the sized switches and `cells/cap_cc.spice` (the kit's MIM model,
with the corner's capacitor section), with steps of +0.2, -0.2, -0.2 and +0.2 V and with the
opposite signs, at five hard points. Each candidate must keep its worst step error within
`step_error_max_pct` (0.35 %, which keeps back the 0.14 % that the drawn core adds at ff, 85 C
and 1.32 V), delta within its limit at each condition and the charge and leakage shares within
their allotments (section 6.2). The candidates are the zero-input choice, then 0.78, 0.8, 0.82
and 0.9 um for all three gates and for s4 alone, and one cell for all three is preferred. With
fixed sizes the bench runs on them alone.

Each candidate is run first at ss, -40 C and 1.08 V alone, where s4 is weakest. Only a
candidate within the margin there and within its predicted shares is run at the other four
points and on int_zero, and the zero-input choice, which is kept when none meets the margin, is
always run in full. The table below gives the worst step error of either order in % and the
predicted shares in mV, as `gonlay size` printed them at commit 7fa4541 for a copy of the design
file without the fixed vg-side sizes (the copy that tests/test_size_switches.py runs).

| candidate (s3/s4/reset, um) | ss, -40 C, 1.08 V | ss, 85 C, 1.08 V | tt, 27 C, 1.2 V | ff, -40 C, 1.32 V | ff, 85 C, 1.32 V | charge | leakage | refused by |
|------|------|------|------|------|------|------|------|------|
| 0.74/0.74/0.74 | -0.781 | -0.067 | -0.043 | +0.132 | -0.193 | 0.0468 | 0.1882 | step error |
| 0.78/0.78/0.78 | -0.523 | | | | | 0.0492 | 0.1995 | step error |
| 0.8/0.8/0.8 | -0.425 | | | | | 0.0505 | 0.2052 | step error |
| 0.82/0.82/0.82 | -0.303 | -0.040 | -0.043 | +0.141 | -0.206 | 0.0517 | 0.2108 | none, chosen |
| 0.9/0.9/0.9 | -0.146 | -0.067 | -0.044 | +0.130 | -0.221 | 0.0567 | 0.2334 | none |
| 0.74/0.78/0.74 | -0.476 | | | | | 0.0484 | 0.1944 | step error |
| 0.74/0.8/0.74 | -0.377 | | | | | 0.0492 | 0.1975 | step error |
| 0.74/0.82/0.74 | -0.303 | -0.067 | -0.043 | +0.136 | -0.200 | 0.0501 | 0.2007 | none |
| 0.74/0.9/0.74 | -0.193 | -0.067 | -0.044 | +0.117 | -0.208 | 0.0537 | 0.2131 | none |

Without mismatch the search takes one cell of 0.82 um. That gate is narrower than the 1.1 um
of s3 and s4 that left 6 of 40 mismatch samples short at ss and -40 C
(doc/attempts/gain_error_mismatch_4.md), so the design fixes s3 and s4 at 1.5 um and the reset
gate at 0.6 um (section 6.5). With these sizes the bench reads, in %:

| point | ss, -40 C, 1.08 V | ss, 85 C, 1.08 V | tt, 27 C, 1.2 V | ff, -40 C, 1.32 V | ff, 85 C, 1.32 V |
|-------|------|------|------|------|------|
| worst step error, 1.5/1.5/0.6 um | -0.059 | -0.066 | -0.042 | +0.185 | -0.282 |

The step error is predicted from the OTA model's finite gain, the pedestal per cycle and one RC
of s4 and s2 with C1, within 0.02 % and a quarter of the prediction. With the fixed gates the
prediction holds at both points at ss and at ff, 85 C with the positive step first. At ff and
-40 C the bench reads +0.183 and +0.185 % against -0.103 % predicted, a positive error on both
orders that has not been traced, and with the negative step first the bench's worst is +0.278 %
at ff and 85 C and +0.041 % at tt and 27 C, on a negative step, against -0.267 and -0.050 %
predicted on a positive one. These misses stand in `signoff/pending`. The figures are printed
by `make build` at commit 7fa4541. The zero-input choice among the three smallest gates of the
free copy is listed below, from the same run.

| candidate | delta at ff, -40 C, 1.32 V (mV) | delta at ff, 85 C, 1.32 V (mV) |
|-----------|-----------------|-----------------|
| NMOS 0.74/0.13 um (chosen) | -0.063 | -0.130 |
| NMOS 0.76/0.13 um | -0.067 | -0.136 |
| NMOS 0.78/0.13 um | -0.070 | -0.142 |

The predictions come from switch constants that 42 small ngspice runs measure once and cache
under `build/size`. At each of 21 conditions (every corner and temperature, each at 1.08 and
1.32 V besides its own supply) a DC sweep gives the channel conductance, the threshold, the
oxide and the overlap capacitance of closed sg13_lv_nmos and sg13_lv_pmos at five lengths and
five widths, and an operating point gives the current that an open device (the other side at
vcm and at vcm -+ 0.2 V) and a closed one deliver into a node at vcm, with its channel,
junction and gate parts. The same run holds the gate current of the OTA's input device against
its Vgs. The table below gives one 1 um device at tt, as `gonlay size` prints it.

| device | state | L (um) | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V | channel/junction/gate at 85 C, 1.32 V |
|--------|-------|--------|------|------|------|------|------|
| nmos | open | 0.13 | -0.034 pA | -0.034 pA | -0.154 pA | -0.154 pA | 0/25/75 % |
| nmos | closed | 0.13 | +0.071 pA | +1.19 pA | +0.137 pA | +2.22 pA | 0/3/97 % |
| pmos | open | 0.13 | +0.107 pA | +0.198 pA | +3.16 pA | +4.63 pA | 0/89/11 % |
| pmos | closed | 0.13 | -0.55 pA | -0.506 pA | +4.3 pA | +6.83 pA | 0/86/14 % |

The pedestal is predicted with the channel's and both overlaps' coupling split equally between
the sides while the channel exists and only the held side's overlap afterwards. The dummies then
take back all but what their narrower width changes. Without dummies this model gives +1.71 mV
for tgate at vdd/2, and -1.18 mV for tgate_vg and -0.48 mV for tgate_reset at vcm, at ff and
1.32 V.

### 6.2 Per-cycle offset at zero input

The raw step of the gain-error row carries delta, the change of vout per cycle at zero input,
next to the static error (1 + (C1 + Cin) / C2) / A0 of the OTA's finite gain. The plan holds
delta to 0.4 mV, which sets the OTA's gain target of section 5. The switches are then held at
each condition to what the sized OTA's own gain leaves of the row, 0.2 V x (0.5 % - (1 + (C1 +
Cin) / C2) / A0), with A0 the least of vcm and vcm -+ 0.2 V in the OTA model. The least of these
limits is 0.647 mV at ss, -40 C and 1.08 V, where the OTA's gain is lowest and delta is about
0.01 mV, and at ff, 85 C and 1.32 V, where leakage makes delta largest, the limit is 0.868 mV.
delta has three parts. The OTA's follower offset moves vout by C1/C2 of it. The switches'
charge left on C2 is s3's residue on C1's top plate less s4's own, because s4 opens and closes
on the node that C2 holds. Leakage into vg counts for the whole 20 us cycle, and leakage into
C1's top plate only from the end of phase 1 to the end of phase 2, because s3 returns the plate
to vcm. The OTA's own input current into vg is counted with the leakage. With equal splits the
switches' charge cancels, so the budget allows 4 % of each vg-side switch's bare pedestal
(`split_error`) on top. The design file splits delta into allotments, whose sum must stay within
the least limit and which the shares are held to at their worst conditions, listed below as
`make build` prints them at commit 7fa4541.

| share | allotted | worst | where |
|-------|----------|-------|-------|
| delta, with the charge allowance | 0.868 mV, its limit there | 0.521 mV | ff, 85 C, 1.32 V |
| OTA offset | 0.13 mV | 0.085 mV | ff, 85 C, 1.08 V |
| switches' charge | 0.1 mV | 0.094 mV | ff, 85 C, 1.32 V |
| leakage | 0.4 mV | 0.346 mV | ff, 85 C, 1.32 V |

delta is measured at the four compared points of the OTA and at tt, 85 C and 1.2 V.
benches/int_zero.sp runs the integrator at zero input for 8 cycles after reset with an ideal OTA
(gain 2000), ideal C1, C2 and load and the sized switches, and prints (vout[8] - vout[1]) / 7.
The OTA's offset and input current are read from ota_mc on the sized OTA. The table below gives
predicted and measured parts in mV.

| point | OTA, predicted | OTA, measured | switches, predicted | switches, measured | OTA input, predicted | OTA input, measured | delta, predicted | delta, measured |
|-------|------|------|------|------|------|------|------|------|
| tt, 27 C, 1.2 V | -0.023 | -0.023 | -0.015 | -0.014 | +0.009 | +0.007 | -0.029 | -0.031 |
| ss, -40 C, 1.08 V | +0.007 | +0.008 | +0.000 | +0.000 | +0.005 | +0.004 | +0.013 | +0.013 |
| ff, 85 C, 1.32 V | -0.080 | -0.121 | -0.299 | -0.290 | -0.048 | -0.047 | -0.427 | -0.457 |
| ff, 85 C, 1.08 V | -0.085 | -0.127 | +0.003 | +0.004 | +0.023 | +0.028 | -0.059 | -0.095 |
| tt, 85 C, 1.2 V | -0.049 | -0.054 | -0.013 | -0.012 | +0.005 | +0.006 | -0.058 | -0.061 |

The measured systematic offset of the OTA is 50 % above its prediction at ff and 85 C, inside the
0.1 mV tolerance of part 1. The pair keeps what the worse of the two leaves of the OTA's
allotment, 0.13 - 0.1267 = 0.0033 mV. The pair's systematic offset is nil by symmetry
(below 1e-9 mV on the extracted pair). signoff's [limits] holds only its own bars, so the project's own row
pair_offset_share in `signoff/prims.toml` holds pair_dc.vos_mv to -0.003 to 0.003 mV, inside
today's share, which tests/test_size_switches.py holds to be so.
The switches' charge share tightens the pedestal rows of the drawn switches (section 6.4).

### 6.3 Switch benches

Three benches take a switch cell by name (the instance's last word is the cell), so `gonlay size`
runs them on the sized schematics now and signoff runs them on the drawn cells later. Each was
first run on ideal references in tests/test_tgate_benches.py: a 50 kohm resistor reads 50 kohm,
+1 fC and -1 fC dumped on the hold at the opening edge read +1 mV and -1 mV, and +10 pA and
-10 pA into 1 pF read +0.100 mV and -0.100 mV in 10 us. tests/test_int_zero_bench.py gives
int_zero the same treatment with leaking ideal switches (-0.500 mV for 10 pA into each b side).

| bench | circuit | prints |
|-------|---------|--------|
| tgate_ron | switch closed, input swept from 0 to vdd with 1 mV across it | ron_peak_kohm, vin_peak_v, ron_vcm_kohm |
| tgate_inj | 1 pF hold settled to vin for 15 us, opened with 5 ns edges | pedestal_mv, read 50 ns after the edge |
| tgate_leak | switch open, 1 pF holds at vcm, the other side at vcm -+ 0.2 V, 10 us | droop_low_mv, droop_high_mv, droop_mv |
| int_zero | integrator at zero input with an ideal OTA, 8 cycles after reset | delta_mv, first_mv |

An NMOS gate opens near vdd, so tgate_ron then gives Ron at vcm alone. `gonlay size` runs the
three switch benches on every cell at the four compared points (tgate_inj at vcm for the
vg-side cells) and compares each figure with its prediction, as it does the OTA's input current
(from the kit's gate current at the Vgs of the OTA model) with ota_mc. Every one of the 50
comparisons lies inside its tolerance in `gonlay size integrator --cs 1p --ci 1p --fc 50k --eps
1e-3 --itot 3u` at commit 7fa4541. Ron agrees within 0.6 % at the peak and 2.0 % at vcm, the
pedestal within 0.036 mV (inside the split allowance), the droop within 0.003 mV, delta within
0.009 mV (inside the allowance and a quarter of the leakage) and the OTA's input current within
0.26 pA (-1.13 pA predicted and -1.39 pA measured at ff, 85 C and 1.08 V).

### 6.4 Switch cells

`gonlay prim tgate --w-ratio 3.5 --half-dummies` draws the input switch, cell tgate, from the
devices section of `build/size/integrator.json`, `gonlay prim tgate --position s3
--half-dummies` draws the gate of s3 and s4, cell tgate_vg, and `--position reset` the narrow
gate of reset and s3r, cell tgate_reset. `--position` takes any
switch position of the sizing, and the cell takes the sizing's name for it. Wn and L are the
sizing's unless `--w` and `--l` are given, and Wp is `--w-ratio` times Wn on the 0.02 um grid,
or the sizing's Wp without the option. A position that the sizing gives no PMOS is drawn as an
NMOS gate and refuses `--w-ratio`. A width below the kit's 0.15 um, a length below 0.13 um, a
ratio of zero or less, a position that the integrator does not have and a missing sizing file
are refused with a message, and nothing is written (tests/cases/tgate_bad_input.yaml).

Each switch device is one finger of its whole width. With `--half-dummies` a dummy of half the
width, with source and drain shorted, lies at each side, its gate on the opposite phase (clkb
for the NMOS and clk for the PMOS). The NMOS devices sit in a ptap ring on vss at the left and
the PMOS devices in an NWell with an ntap ring on vdd at the right. Sources and drains run down
to the a and b tracks and gates run up to the clock tracks, all on Metal2 at the 0.6 um pitch
and across both rings. The supply pins lie on the rings' Metal1 bottom bars. A supply that no
device of the cell uses (vdd of tgate_vg) and a clock that no gate takes are drawn as Metal2
rails across the cell, so that every switch cell has the ports below. The kit's NMOS PCell
draws no device narrower than 0.3 um (0.52 to 0.58 um gates asked for 0.26 to 0.29 um dummies
and got 0.3 um of Activ), and the generator refuses a device that the PCell does not draw as
asked, so 0.6 um is the narrowest NMOS gate with half-width dummies.

| port | connection |
|------|------------|
| a    | the driven side (vin, vcm, C1's top plate for s4, vo for reset) |
| b    | the held side (C1's bottom or top plate, vg) |
| clk  | the phase that closes the switch, NMOS gate |
| clkb | its complement, PMOS gate and NMOS dummies, switching together with clk and never ahead of it |
| vdd  | ntap ring, PMOS bodies and dummies' phase source, a rail in tgate_vg and tgate_reset |
| vss  | ptap ring and NMOS bodies |

Two findings of the extraction shaped the cells. Drawn as two fingers of half width, the
0.74 um NMOS gate read 810.8 kohm at vcm at slow and -40 C against 562.7 kohm as one finger,
because the narrower channel has the higher threshold, and tgate's peak Ron rose from 89.4 to
109.5 kohm. Each switch is therefore the single device that the sizing predicts. The clock
track nearer the gates couples more onto b through the wiring. With clk nearest, tgate's
pedestal was -0.064 mV at fast and 85 C after extraction against -0.015 mV on the schematic
(0.102 fF from clk and 0.057 fF from clkb onto b). clkb is therefore placed nearest in tgate
(0.075 and 0.078 fF), and clk nearest in the NMOS gates tgate_vg and tgate_reset, whose b
dummy has b on both sides and so couples clkb more (0.023 and 0.036 fF in a gate of 0.74 um).

The cells are signed off in `signoff/prims.toml` on the benches of section 6.3, tgate on
tgate_ron, tgate_inj and tgate_leak, and tgate_vg and tgate_reset on copies of them that name
their cell (the injection deck holds its input at vcm), which `make` generates from the tgate
decks and signoff compares with the committed ones. The rows of the project's own follow the
delta budget of section 6.2. The pedestal rows are held to 0.05 mV, inside the switches' charge
allotment of 0.1 mV, and the Ron row of tgate_vg is the 600 kohm at vcm of section 6.1 (DR-22).
The reset gate and s3r must settle C2 and C1 to 0.05 % within a reset of one cycle less its
gap, 19.5 us, which allows 19.5 us / (1 pF ln 2000) = 2565 kohm, so tgate_reset is held to
2500 kohm at vcm. The droop rows of the vg-side cells are held to 0.069 mV, inside what the
OTA's input current leaves of the 0.4 mV leakage allotment. `gonlay size` prints this bound as
(0.4 - 0.0478) mV x C2 / 1 pF x 10 us / 50.5 us = 0.0697 mV, where 0.0478 mV is the worse of
the predicted and measured input current's part and 50.5 us is the time per cycle that vg-side
terminals leak onto C2 (reset 20 us, s4 open 11 us and closed 9.5 us, s3 10 us). s1 and s2 leak
only into C1's bottom plate, and the charge of C1's top-plate node, which is what phase 2 moves
onto C2, does not depend on it, so tgate takes no part of the leakage share. Its droop row is a
stretch row at the vg-side bound, which says that tgate must not serve on vg.

The figures below are from `signoff run signoff/prims.toml` at commit 7fa4541, on the
extracted cells over the typ, slow and fast corners at -40, 27 and 85 C.

| row | cell | limit | worst | where |
|-----|------|-------|-------|-------|
| tgate_ron_peak | tgate | at most 100 kohm | 89.38 kohm | slow, -40 C |
| tgate_pedestal | tgate | -0.5 to 0.5 mV | 0.0082 mV | slow, 85 C |
| tgate_pedestal_share | tgate | -0.05 to 0.05 mV | 0.0082 mV | slow, 85 C |
| tgate_droop (stretch) | tgate | -0.069 to 0.069 mV | 0.317 mV, missed | fast, 85 C |
| tgate_vg_ron_vcm | tgate_vg | at most 600 kohm | 185.1 kohm | slow, -40 C |
| tgate_vg_pedestal_share | tgate_vg | -0.05 to 0.05 mV | 0.0356 mV | fast, 85 C |
| tgate_vg_droop | tgate_vg | -0.069 to 0.069 mV | 0.0568 mV | fast, 85 C |
| tgate_reset_ron_vcm | tgate_reset | at most 2500 kohm | 779.2 kohm | slow, -40 C |
| tgate_reset_pedestal_share | tgate_reset | -0.05 to 0.05 mV | 0.0228 mV | fast, 85 C |
| tgate_reset_droop | tgate_reset | -0.069 to 0.069 mV | 0.0105 mV | fast, 85 C |
| area | tgate | none | 172.3 um2 | layout |
| area | tgate_vg | none | 58.0 um2 | layout |
| area | tgate_reset | none | 54.0 um2 | layout |

After signoff's run, `make switches` (`python -m gonlay.sim.extracted`) sets the extracted
figures of signoff's `values.csv` beside the predictions of `gonlay size` at the points where
they meet a signoff corner, with the tolerances that `gonlay size` held against its schematic
runs, and lists every prediction outside its tolerance and every one not compared, with the
reason. In the run above all 27 comparisons lie inside their tolerance. Ron agrees with the
schematic to the fourth digit, the pedestal moves by at most 0.014 mV (tgate_reset at typ,
27 C, from the wiring onto b) and the droop by at most 0.005 mV. The points at ff and 1.08 V
are no signoff corner, and tgate's Ron at vcm is held by no row, so those 13 are not compared.

The injection is checked by hand in tests/test_tgate_injection.py, which draws the three cells
with and without dummies and runs tgate_inj on them. The hand figure of each device is half its
channel charge W L Cox (Vgs - Vt) over 1 pF, negative for the NMOS and positive for the PMOS,
and at L = 0.13 um the held edge's overlap (Cgov vdd) couples 4 to 13 times as much. The bare
pedestal has the sign of the channel shares, lies within 0.86 to 1.24 of channel and overlap
together, and the dummies take back all but 3 % of it.

| cell | condition | NMOS (mV) | PMOS (mV) | channel | overlaps | without dummies | with dummies |
|------|-----------|-----------|-----------|---------|----------|-----------------|--------------|
| tgate, vin = vdd/2 | ff, -40 C, 1.32 V | -0.081 | +0.276 | +0.195 | +1.515 | +1.580 | -0.0003 |
| tgate, vin = vdd/2 | ff, 85 C, 1.32 V | -0.103 | +0.415 | +0.312 | +1.515 | +1.569 | -0.0150 |
| tgate, vin = vdd/2 | tt, 27 C, 1.2 V | -0.038 | +0.143 | +0.106 | +1.322 | +1.364 | +0.0054 |
| tgate_vg, vin = vcm | ff, -40 C, 1.32 V | -0.204 | | -0.204 | -0.942 | -1.315 | +0.0211 |
| tgate_vg, vin = vcm | ff, 85 C, 1.32 V | -0.236 | | -0.236 | -0.942 | -1.286 | +0.0335 |
| tgate_vg, vin = vcm | tt, 27 C, 1.2 V | -0.094 | | -0.094 | -0.822 | -1.131 | +0.0036 |
| tgate_reset, vin = vcm | ff, -40 C, 1.32 V | -0.082 | | -0.082 | -0.380 | -0.541 | +0.0086 |
| tgate_reset, vin = vcm | ff, 85 C, 1.32 V | -0.095 | | -0.095 | -0.380 | -0.536 | +0.0102 |
| tgate_reset, vin = vcm | tt, 27 C, 1.2 V | -0.036 | | -0.036 | -0.332 | -0.456 | +0.0034 |

These are schematic runs of the drawn cells' netlists of commit 7fa4541, printed by `pytest -s
tests/test_tgate_injection.py`.

With the harvested templates cached, `gonlay prim tgate --w-ratio 3.5 --half-dummies` took
4.5 s on all cores and 4.1 s under `taskset -c 0,1` at commit 2746d07. From an empty cache it
took 24.4 s, above the plan's 15 s, because every new ring height that keeps the corner
contacts apart is harvested once. `signoff run signoff/prims.toml` took 30 s on all cores and
85 s under `taskset -c 0,1` at the same commit.

### 6.5 Threshold mismatch of the vg-side gates

At ss, 1.08 V and -40 C s3 and s4 conduct in weak inversion. s3 returns C1's top plate to vcm
in phase 1 of a positive step, and s4 carries C1's charge into vg in phase 2 of a negative
step, each with its source at vcm and 0.53 V on its gate, so each passes a nearly constant
current. That current follows from the Ron at vcm as UT / Ron, and C1 x 0.2 V = 200 fC over the
9.5 us phase needs 21 nA on average. The kit's threshold mismatch is 3.9 mV um over the root of
the gate area, and with a slope factor near 1.3 each sigma of it divides the current by
exp(sigma / 1.3 UT). The step search of `gonlay size` (section 6.1) runs without mismatch, so
the design file fixes the gates below.

| gate | cell | W/L (um) | Ron at vcm, slow, -40 C | UT / Ron | threshold sigma | current per sigma |
|------|------|----------|-------------------------|----------|-----------------|-------------------|
| s3, s4 | tgate_vg | 1.5/0.13 | 185.1 kohm | 109 nA | 8.8 mV | divided by 1.40 |
| reset, s3r | tgate_reset | 0.6/0.13 | 779.2 kohm | 26 nA | 14.0 mV | divided by 1.71 |

s3 and s4 carry five times the 21 nA that the phase needs, which leaves about 4.9 sigma. The
wider gates add channel charge and gate leakage at ff and 85 C, which the per-condition limit of
delta takes (section 6.2). The reset gate and s3r act only during reset, which lasts a whole
cycle, and their dummies, closed whenever the gates are open, leak onto vg and C1's top plate
the rest of the time, so they are drawn at 0.6 um, the narrowest gate that the cell draws
(section 6.4).

The row gain_error_mismatch of `signoff/integrator.toml` holds int_step over 40 fixed-seed
mismatch samples at slow and -40 C to 0.5 %, each step taken less the part's own change in a
zero-input cycle (section 11.2). On the extracted integrator every sample lies inside the row,
the worst at -0.361 % (sample 5), in `signoff run signoff/integrator.toml` at commit 7fa4541.
The sizes once tried for this row, with their figures on the schematics of that time, are
recorded in doc/attempts.

## 7 Input pair

`gonlay prim pair --interdigitate ABBA --guard ptap` draws the OTA's NMOS input pair from the
pair's role in the devices section of `build/size/integrator.json` and writes `build/pair.gds`,
`build/pair.spice` and `build/pair.json`. Each device has two units of 3.53/4 um. A unit is
drawn as two fingers of 1.765 um on either side of its drain, so the two devices have the same
drain area and neighbouring units share their sources. The whole row is one SG13_dev nmos of ten
fingers, whose gates are wired as separate devices. The units follow the pattern, and a dummy
finger with its gate on vss and both sides on tail closes each end.

    fingers   D  A A  B B  B B  A A  D
    stripes  t  t  a  t  b  t  b  t  a  t  t     (t tail, a drain_a, b drain_b)

`--units`, `--w` and `--l` override the sizing, and `--interdigitate` defaults to the sizing's
order. A longer row repeats the pattern mirrored (ABAB with 4 units per device is ABABBABA). A
pattern with letters other than A and B, unequal counts of A and B, a unit count that the
pattern does not divide, or two centroids that differ is refused, as is an unknown guard kind
and any ring but ptap, because an NMOS pair must sit in a ptap ring tied to vss.
A missing sizing file names `gonlay size integrator`, and a missing key is named in full (for
example devices.pair.w_um).

The ports are listed below in the order of the subcircuit. All are labelled on Metal2 tracks.

| port    | connection |
|---------|------------|
| inp     | gates of A |
| inn     | gates of B |
| drain_a | drains of A |
| drain_b | drains of B |
| tail    | every source and both sides of the dummies |
| vss     | gates of the dummies and the ptap ring |

The cell is placed and routed on laygo2 grids. The row's routing grid takes its columns from the
source, drain and gate stripes that the harvested PCell reports and from the ring's two sides,
and its rows from the Metal2 track pitch of 0.6 um in `gonlay/tech/sg13g2.yaml`. Gates are
contacted on the row just above the Activ and run up in Metal1 to the inp, inn and vss tracks.
Sources and drains run down to the tail, drain_a and drain_b tracks. A closed ring of four
ptap1 bars, 0.78 um wide, surrounds the cell at 1 um from everything inside, and a Metal1 loop
on a grid of its own joins them. The vss track crosses the ring on both sides and is strapped
to the loop there by Via1.

The figures below are from `signoff run signoff/prims.toml` at commit 53eb3e5, on the
extracted netlist, over the typ, slow and fast corners at -40, 27 and 85 C, with 40 fixed-seed
mismatch samples at typ.

| row               | limit           | worst                 | where                      |
|-------------------|-----------------|-----------------------|----------------------------|
| pair_offset       | -0.5 to 0.5 mV  | below 1e-9 mV         | every corner              |
| pair_offset_sigma | at most 1.5 mV  | 0.979 mV              | typ, -40 C, 40 samples     |
| pair area         | none            | 473 um2               | layout                     |

The sigma agrees with the 0.984 mV that `gonlay size` predicts from its Pelgrom constant. The
nominal offset is zero because the layout is symmetric and the extraction carries no wiring
resistance. The pair_dc bench holds both drains at vdd - 0.17 V, sinks 500 nA from tail, and
moves inn by an ideal loop until the drain currents are equal. It gives no figure unless the
drains carry the tail current within 1 % and inn follows a 1 mV step of inp. pair_offset is
tightened to the OTA's share of the per-cycle offset by the row pair_offset_share (section 6.2).

## 8 Current mirrors

`gonlay prim mirror --ratio 1:2 --cascode --dummies 1` draws a current mirror in which one
diode-connected reference feeds any number of outputs. The reference and every output are made
of equal units, one finger each, placed in one common-centroid row, and a row of cascodes lies
above it with the same centroid. Each row ends in the given number of dummy units with every
terminal on the supply. `--type nmos` (the default) places the mirror in a ptap ring on vss, and
`--type pmos` places it in an NWell with an ntap ring on vdd.

The ratio gives the units of the reference first, and the reference takes the unit count of its
role in the devices section of `build/size/integrator.json` unless `--units` is given (1:2 from
the bias role's 6 reference units draws 6:12). Without `--ratio` the role's own units and order
are drawn, so the OTA's shared references come out whole (bias 6:12:2:1, and fold 2:8:8 with its
cascodes 2:2:2 and one replica unit). Sizes come from the role (`bias` for nmos, `fold` for pmos,
or `--role`) and its `_cascode` role, and `--w`, `--l`, `--cascode-w` and `--cascode-l`
override them. The cascode row has the mirror's ratio unless `--cascode-ratio` gives another.

The cascode gate is wired as the sizing's `cascode_gates_v` entry says. A stacked cascode has
its gates on ref, the drain of the diode-connected reference cascode, and the lower reference
device is a diode on an internal node that gates the outputs. A port cascode has its gates on
cg, the reference's drain runs through its cascode to ref, and `--replica` adds diode-connected
cascode units on cg with their sources on rep, which is the OTA's cascode-gate generator.

The ports are listed below in the order of the subcircuit. A port that the cell does not use is
left out.

| port       | connection |
|------------|------------|
| ref        | reference input, the mirror's diode |
| cg         | cascode gates (port cascode only) |
| rep        | sources of the replica units |
| out1 ...   | drains of the output cascodes, or of the outputs without cascodes |
| mid1 ...   | nodes between each output and its cascode (the OTA's folding nodes) |
| vss or vdd | sources, bodies, dummies and the ring |

Both rows are placed on laygo2 placement grids and routed on one routing grid whose columns are
the harvested stripe and gate centres of every unit. Gates and drains run up and sources run
down to Metal2 tracks on the 0.6 um pitch. A net that has tracks in two bands, such as a mid
node between the rows, is joined by a Metal1 jog to the right of the rows. Every supply track is
strapped by Via1 to the ring at both ends. The ntap ring uses 1 um bars, because the ntap1
PCell draws nBuLay, and a Metal1 loop as wide as the bars' own Metal1, which leaves no notch at
the corners. One NWell covers the ring and everything inside it.

Two cells are signed off in `signoff/prims.toml`, both in their rings and both drawn from the
sizing at commit 5152d1e.

| cell     | command | units | W/L per unit (um) |
|----------|---------|-------|-------------------|
| mirror   | `gonlay prim mirror --ratio 1:2 --cascode --dummies 1` | 6:12, stacked cascodes 6:12 | 1.53/10, cascodes 0.31/8 |
| mirror_p | `gonlay prim mirror --type pmos --cascode --dummies 1` | 2:8:8, port cascodes 2:2:2 and 1 replica | 1.69/8, cascodes 4.23/4 |

benches/mirror_dc.sp sinks 250 nA of ibias into ref, holds out1 at vdd/2 and prints the output
current over twice ibias as ratio_err_pct. benches/mirror_p_dc.sp sinks 83.3 nA from ref and the
pair's 250 nA from each mid node, feeds cg from a triode sg13_lv_pmos of the sizing's generator
size under the cell's replica unit, as in the OTA, holds both outputs at vdd/2, and prints one
figure per output. Neither prints a figure when ref or cg leaves the supply range or an output
current has the wrong sign. Both were first run on ideal references in tests/test_mirror_dc_bench.py
(a 1:2.02 mirror reads +1.00 % and a 1:1.98 mirror -1.00 %, for each output of mirror_p in both
orders). The mirror_p rows are stretch rows of the project's own configuration until the OTA's
rows cover the folding sources.

The figures below are from `signoff run signoff/prims.toml` at commit 5152d1e, on the extracted
netlists, over the typ, slow and fast corners at -40, 27 and 85 C, with 40 fixed-seed mismatch
samples at typ.

| row                        | limit        | worst    | where                  |
|----------------------------|--------------|----------|------------------------|
| mirror_ratio_error         | -1 to 1 %    | 0.644 %  | fast, 85 C             |
| mirror_ratio_sigma         | at most 2 %  | 1.569 %  | typ, -40 C, 40 samples |
| mirror_p_ratio_error_out1, _out2 (stretch) | -1 to 1 % | -0.122 % | fast, 85 C |
| mirror_p_ratio_sigma_out1 (stretch) | at most 2 % | 1.188 % | typ, -40 C, 40 samples |
| mirror_p_ratio_sigma_out2 (stretch) | at most 2 % | 1.161 % | typ, -40 C, 40 samples |
| mirror area                | none         | 2898 um2 | layout                 |
| mirror_p area              | none         | 4034 um2 | layout                 |

The sizing predicts 1.494 % for mirror_ratio_sigma, 5 % under the simulated 1.569 %, because
Pelgrom's VT term leaves out the mismatch of the current factor. The sizes follow from the two
mirror rows together. The ratio error is largest at ff and 85 C, where the reference diode has
the least Vgs and so the least Vds. The output cascodes let the output devices' Vds rise by about
10 mV when the output moves from the reference voltage to vdd/2, and at a Vds of 3 UT that moves
the current by several percent. Drawn at 0.71/2 um (gm/Id 28), the first sizing gave 2.25 % at
ff and 85 C and a sigma of 6.4 %, and a deeper 4.7/6 um (gm/Id 30) gave 8 %. A bias mirror at
gm/Id 25 and L = 10 um keeps about 0.13 V on the diode there, and narrow cascodes at gm/Id 18
and L = 8 um follow the output less, which gives 0.64 %. A lower gm/Id would ease the ratio error
further, but the 250 nA reference then gives too little area at L = 10 um for the sigma row.

## 9 Folded-cascode OTA block

`gonlay block ota_fc --from build/ota_fc.spice` draws the OTA whole from the sized
subcircuit. It reads the `* gonlay: role` lines and the instances under them, checks them against
the devices section of `build/size/integrator.json`, and draws each leaf with its primitive
generator as a subcell of the block. The outputs are `build/block/ota_fc.gds`,
`build/block/ota_fc.spice` and `build/block/ota_fc.json` (outline, area, leaf placement and every
drop of the block wiring). The schematic repeats every device and dummy of every leaf as its
leaf's subcircuit, names the generator in its header, and is committed as `cells/ota_fc.spice`,
which signoff's rebuilt check compares with the built one. The whole block is realised in one
KLayout run, and equal inputs give byte-identical GDS.

The leaves are listed below with the block's net on each leaf port.

| leaf | roles | generator | ring | nets |
|------|-------|-----------|------|------|
| ota_pair | pair | pair, ABBA, two fingers per unit | ptap | inp, inn, fold_a, fold_b, tail |
| ota_bias | bias, bias_cascode | mirror, 6:12:2:1 with stacked cascodes, folded into 3 rows of 7 | ptap | ibias, tail, pmos_gate, pmos_cascode_gate |
| ota_load | load, load_cascode | mirror, 2:2 with stacked cascodes | ptap | mirror_in, out |
| ota_fold | fold, fold_cascode | mirror, 2:8:8 with port cascodes 2:2:2 and the replica | ntap | pmos_gate, pmos_cascode_gate, generator_source, mirror_in, out, fold_a, fold_b |
| ota_gen | generator | one PMOS of 0.32/10 um | ntap | generator_source, pmos_cascode_gate |

The floorplan is shown below, drawn by `doc/floorplan.py` from the GDS of commit 9b4de2c. The
NMOS leaves stand in three tiers on a vss rail at the bottom (bias, then load, then pair) and
the PMOS leaves in one tier under a vdd rail at the top. The pair, the load and the folding
sources are centred on the block's vertical axis. Between the NMOS and PMOS tiers lies a channel
with one Metal3 track per net. Each leaf pin is reached by a Via2 and Via3 stack on its Metal2
track and a Metal4 drop to the net's channel track or rail, so the block wiring crosses the
leaves only on Metal4. The narrowest pins choose their columns first, and fold_a and fold_b take
columns at equal distances either side of the axis in the pair and in the folding sources, so
the two folded branches are wired as mirror images.

![ota_fc floorplan](doc/ota_fc_floorplan.png)

Drawn in one row, the bias mirror is 258 um wide and made the block 3.15 times as wide as high.
`gonlay prim mirror --rows N` folds a mirror and its cascodes into N rows with a two-dimensional
common centroid: the one-dimensional palindrome order is cut into N rows, so that a half turn
maps the array onto itself and the single generator unit of an odd row count lands in the centre
cell (TRTTPRT, TRTGTRT and TRPTTRT for the bias mirror, DR-23). A ratio whose units the rows do
not divide, or a device of one unit in an even number of rows, is refused. Folded into three
rows, the block is 204.7 x 103.0 um (21082 um2, 1.99 times as wide as high). The folding
sources' cascode row of 7 units cannot fold into equal rows, and the 186 um of that leaf now set
the width. The area is a stretch row of `signoff/integrator.toml` (ota_area, at most
10000 um2), which is missed. A mirror whose gate is too short for a drain to pass its gate
contact at Metal1 spacing (the 0.13 um cascodes of the cascode fault) takes its drains down to
the tracks below the row.

The block chooses the bias mirror's row count itself. `--rows` is taken first, then `ota.block_rows`
of the design file (3), and without either the fewest rows that the mirror generator accepts and
that keep the block within 3:1. Each count is judged on the floorplan's outline before anything
is realised. A count beyond 3:1 is refused with a message and no output, for example one row at
258.36 x 81.97 um (tests/test_block_ota_rows.py, tests/cases/ota_rows/). The line
`gonlay block ota_fc --from build/ota_fc.spice` therefore draws the signed-off block, and make
and signoff use it as it is.

The sizing now writes what the leaves draw. The devices section and the role lines give each
role's finger count (two for the pair, one elsewhere), and every finger is at least the 0.3 um
that the kit's PCell draws faithfully. The generator, formerly 0.26/8 um, is 0.32/10 um, the
design file's generator length being 10 um. tests/test_block_ota.py checks that the drawn
schematic holds exactly the sized devices plus 22 dummies.

The figures below are from `signoff run signoff/integrator.toml` at commit 9b4de2c, on the
extracted block, beside `signoff sim` of the same rows on `cells/ota_fc.spice` at the same
corners, with 40 fixed-seed mismatch samples for the sigma.

| row | limit | schematic | extracted | where |
|-----|-------|-----------|-----------|-------|
| ota_dc_gain | at least 60 dB | 71.01 dB | 71.06 dB | fast, 85 C |
| ota_offset_sigma | at most 2 mV | 1.292 mV | 1.105 mV | typ, 85 C |
| ota_area (stretch) | at most 10000 um2 | | 21288 um2, missed | layout |

The gain moves by 0.05 dB, because the block wiring only adds capacitance and a DC gain at 1 Hz
does not see it. The sigma differs by 15 %. The extracted netlist names and orders its devices
otherwise, so each seed draws other deviations, and a sigma from 40 samples has a standard error
of about 11 %, which covers most of the difference. Both are within their rows.

Two planted faults belong to the block, and signoff's faults check catches both in the run
above. cascode_l_minimum fixes both cascode roles at 0.13 um and pins every other role to the
committed devices section in `designs/integrator.yaml`, and its build remakes the sized netlist
and the block. `gonlay size` then predicts 55.5 dB against the 60 dB row, and signoff measures
55.3 dB at slow and 85 C on the extracted copy. Because the fault is a change of design, its
build also copies the drawn schematic onto `cells/ota_fc.spice`, as a designer would commit it.
tests/test_fault_copies.py plants the fault in a copy of the project, runs its build and shows
that signoff's lvs passes on the copy, so the gain row and not LVS catches it.
ota_out_folded_short runs the out channel track on over a fold_b drop with a Via3 where they
cross, and LVS finds out joined to the folded node.

A device with no role line, a role line whose unit counts differ from its instances, an instance
with m=, an unknown model, a missing `--from` file and a devices section without a role are
refused with a message, and nothing is written (tests/cases/block_netlist_bad.yaml and
tests/test_block_ota.py). With the harvested templates cached, `gonlay block ota_fc` took 4.8 s
on all cores and 4.1 s under `taskset -c 0,1` at commit 9b4de2c, and 47 s either way from an
empty cache, because every leaf's PCells and ring bars are harvested once.

## 10 Switched-capacitor core block

`gonlay block sc_core` draws the capacitors and switches of the integrator as one block. It
reads the devices and switches sections of `build/size/integrator.json` and the capacitors
section of `designs/integrator.yaml`, draws the capacitor array with the capcc generator (the
units, ratio and dummy ring of cap_cc) and each switch with the tgate generator at its position,
places them as subcells on the block's PlacementGrid and joins them on its Metal3 and Metal4
RoutingGrids. The whole block is realised in one KLayout run, and equal inputs give
byte-identical GDS. The outputs are `build/block/sc_core.gds`, `build/block/sc_core.spice` and
`build/block/sc_core.json` (outline, area, leaf placement, tracks and every crossing of a phase
line with vg or C1's top plate with its shield). The schematic repeats every device, capacitor
unit and dummy leaf by leaf, names its generator in its header, and is committed as
`cells/sc_core.spice`, which signoff's rebuilt check compares with the built one.

The leaves are listed below with the nets on their ports.

| leaf | cell | devices (Wn/Wp/L, um) | dummies per side (um) | a | b | clk, clkb |
|------|------|-----------------------|-----------------------|---|---|-----------|
| cap | cap_cc | 4 + 4 MIM units of 12.86 um (250 fF), 16 dummy units | | | | |
| s1 | tgate | 1.02/3.56/0.13 | n 0.51, p 1.78 | vin | c1_bottom | p1, p1b |
| s2 | tgate | 1.02/3.56/0.13 | n 0.51, p 1.78 | vcm | c1_bottom | p2, p2b |
| s3 | tgate_vg | 1.5/-/0.13 | n 0.75 | vcm | c1_top | p1, p1b |
| s4 | tgate_vg | 1.5/-/0.13 | n 0.75 | c1_top | vg | p2, p2b |
| reset | tgate_reset | 0.6/-/0.13 | n 0.3 | vo | vg | rst, rstb |
| s3r | tgate_reset | 0.6/-/0.13 | n 0.3 | vcm | c1_top | rst, rstb |

The array's top plates (C1's c1_top and C2's vg) are joined on TopMetal1 and TopMetal2 at its
right side, which faces the OTA, and C2's bottom plate is driven by vo. The ports are labelled
on Metal3 in the top cell, as below.

| edge | ports |
|------|-------|
| right, towards the OTA's inn and out | vg, vo |
| left | p1, p1b, p2, p2b, rst, rstb, vin, vcm, vdd, vss |

The floorplan is shown below, drawn by `doc/floorplan.py` from the GDS of commit 7fa4541. The
array stands above one row of switches, s1 and s2 at the left under the bottom-plate trunks and
s3, s3r, s4 and reset at the right under the top-plate trunks. The six phase lines enter from the
left on Metal3 below the switch row, so they pass under no vg or c1_top wiring, and the block
has no crossing of a phase line with either net. The signal tracks between the switches and the
array run, from the bottom, vss, vdd, vin, vcm, vo, c1_bottom, a second vss track, vg and
c1_top. The vss track between vo and C2's feedback side keeps the wiring from adding
capacitance across C2, which would lower the gain C1/C2 by 0.1 % per fF. Reset's vss drop runs
up between its vo and vg drops for the same reason. The block is 105.6 x 115.7 um (12215 um2,
1.10 times as high as wide).

![sc_core floorplan](doc/sc_core_floorplan.png)

The coupling of each phase net to vg and to C1's top plate is listed below, from `signoff
extract signoff/integrator.toml sc_core` at commit 7fa4541 (build/extracted/sc_core.spice,
summed over every capacitor between the two nets), beside a hand estimate. All of it lies
inside the switch cells, where a gate's poly edge runs 45 nm beside the Metal1 stripe of the
net. The estimate counts that edge alone at 23.23 aF/um (the poly to Metal1 side overlap of the
kit's Magic extraction rules), for the switch gate (W + 0.065 um) and for both edges of the
dummy on that side (2 x (W/2 + 0.065) um). The 1.5 um gates read 0.61 to 0.92 times the
estimate and their dummies 1.07 to 1.32 times, and the 0.6 um gates and dummies 1.72 and 2.09
times. The estimate leaves out the Metal1 and Metal2 of the gate contacts and their runs to the
clock tracks, and what makes the narrow gates' excess, and the a side of s4 differ from its b
side, has not been traced.

| pair | switch | hand (aF) | extracted (aF) | ratio |
|------|--------|-----------|----------------|-------|
| c1_top, p1 | s3 gate | 36.4 | 33.4 | 0.92 |
| c1_top, p1b | s3 dummy | 37.9 | 40.5 | 1.07 |
| c1_top, p2 | s4 gate | 36.4 | 22.2 | 0.61 |
| c1_top, p2b | s4 dummy | 37.9 | 50.1 | 1.32 |
| vg, p2 | s4 gate | 36.4 | 33.4 | 0.92 |
| vg, p2b | s4 dummy | 37.9 | 40.5 | 1.07 |
| vg, rst | reset gate | 15.4 | 26.6 | 1.72 |
| vg, rstb | reset dummy | 17.0 | 35.4 | 2.09 |
| c1_top, rst | s3r gate | 15.4 | 26.6 | 1.72 |
| c1_top, rstb | s3r dummy | 17.0 | 35.4 | 2.09 |
| vg, p1 or p1b | none | 0 | 0 | |

With every phase at 1.2 V the largest of these moves C1's top plate by 1.2 V x 50.1 aF / 1 pF =
0.06 mV, and each opposite-phase pair partly cancels.

The phase margin of the phase-2 loop is measured by `benches/int_loop.sp` on ota_fc and sc_core
together. The switches are held in phase 2 (p2 high, p1 and rst low), a Tian probe lies
between the OTA's output and sc_core's vo, the 1 pF load sits at the OTA's output, and 1 GH from
vo to vg on the core's side sets the operating point, because only capacitors and open switches
reach vg (DR-1). The deck reads the margin at the highest frequency at which |T| falls through
1, and gives no figure when the OTA's output sits more than 10 mV from vcm.
tests/test_int_loop_bench.py reads two-pole references of 44.96 and 60.0 deg within 1 deg and a
loop that falls through 1 twice at its last fall, requires no figure for a loop that never
reaches 1 and for offsets of 11 mV of either sign, and shows that ten times the inductance
leaves the margin on the sized OTA unchanged. The table below gives the margin at every corner
from `signoff run signoff/integrator.toml` on the extracted blocks at commit 7fa4541, beside
`signoff sim signoff/integrator.toml int_loop --schematic` at the same commit.

| corner | temp | schematic (deg) | extracted (deg) | crossover, extracted | offset, extracted |
|--------|------|-----------------|-----------------|----------------------|-------------------|
| typ | -40 C | 76.86 | 71.90 | 355 kHz | -0.004 mV |
| typ | 27 C | 77.17 | 72.18 | 280 kHz | -0.023 mV |
| typ | 85 C | 77.41 | 72.55 | 233 kHz | -0.054 mV |
| slow | -40 C | 98.39 | 91.32 | 401 kHz | +0.008 mV |
| slow | 27 C | 83.37 | 77.86 | 273 kHz | -0.009 mV |
| slow | 85 C | 80.06 | 75.00 | 226 kHz | -0.036 mV |
| fast | -40 C | 75.38 | 70.44 | 367 kHz | -0.012 mV |
| fast | 27 C | 76.27 | 71.34 | 288 kHz | -0.032 mV |
| fast | 85 C | 76.94 | 72.20 | 240 kHz | -0.116 mV |

Every point meets the 55 deg row. The extraction takes about 5 deg (7 deg at slow and -40 C),
because the wiring loads vo and vg. The margin is largest at slow and -40 C, where s4 and s2 (185 and 74 kohm at
vcm) take C1 out of the feedback network above about 1 / (2 pi 259 kohm 1 pF) = 610 kHz, not
far above the crossover, so the feedback factor rises there and the crossover moves up while
the margin grows. One int_loop run on the extracted netlists (an operating point and two
AC sweeps of 451 points, no transient) took 0.62 s and 24.3 MB at typ and 27 C.

The integrator's step is also run on the drawn core alone, by `doc/core_step.py`, which
replaces the switches and the array of `benches/int_step_sized.sp` by one sc_core and runs it at
the sizing's hard points. During reset p1 and p2 are low, so without s3r C1's top plate would
float at a voltage that only leakage sets (0.725 V at ff and -40 C on an earlier core), and the
first phase 1 would take it to vcm. The array couples C1's top plate to C2's, which is vg, by
18.1 fF through the interleaved units and the parallel top-plate tracks, so that charge reached
C2 and moved the first step after reset by up to 1.8 %. A shield between interleaved units
cannot bring 18 fF down to the 1 to 2 fF that the row would allow, so the plate is held at vcm
during reset instead. s3r, a gate on rst beside s3, closes with the reset gate, and its
injection is cleared by s3 in the first phase 1. The sizing knows no position for it and draws
it on the reset gate's cell, tgate_reset. Its open leakage onto C1's top plate, that of one
more 0.6 um NMOS gate, is not counted in the sizing's leakage share.

The table below gives the step errors in % from `doc/core_step.py` on the extracted core and the
extracted OTA at commit 7fa4541. The worst is -0.437 % at ff and 85 C with the negative step
first, where the pedestal per cycle, mostly the vg-side gates' leakage, adds to the error of the
positive steps. The positive-first rows agree with int_step on the extracted integrator within
0.005 % per step (section 11.3).

| point | order | step 1 | step 2 | step 3 | step 4 | worst |
|-------|-------|--------|--------|--------|--------|-------|
| ss, -40 C, 1.08 V | +0.2 V first | -0.190 | -0.158 | -0.196 | -0.150 | -0.196 |
| ss, -40 C, 1.08 V | -0.2 V first | -0.162 | -0.150 | -0.154 | -0.158 | -0.162 |
| ss, 85 C, 1.08 V | +0.2 V first | -0.026 | -0.145 | -0.170 | -0.159 | -0.170 |
| ss, 85 C, 1.08 V | -0.2 V first | -0.328 | -0.159 | -0.184 | -0.145 | -0.328 |
| tt, 27 C, 1.2 V | +0.2 V first | -0.200 | -0.143 | -0.164 | -0.171 | -0.200 |
| tt, 27 C, 1.2 V | -0.2 V first | -0.148 | -0.171 | -0.185 | -0.143 | -0.185 |
| ff, -40 C, 1.32 V | +0.2 V first | -0.266 | -0.074 | -0.092 | -0.254 | -0.266 |
| ff, -40 C, 1.32 V | -0.2 V first | -0.087 | -0.252 | -0.266 | -0.074 | -0.266 |
| ff, 85 C, 1.32 V | +0.2 V first | -0.321 | +0.052 | +0.009 | -0.419 | -0.419 |
| ff, 85 C, 1.32 V | -0.2 V first | -0.113 | -0.420 | -0.437 | +0.052 | -0.437 |

The bad inputs below are refused with a message, a non-zero exit and no output
(tests/cases/sc_core/bad_input.yaml): a sizing file without a switches section, a switch
position missing from it or from its devices, a switch on the wrong phase or without dummies, a
capacitor ratio that the array cannot draw in whole units, C1 and C2 both of an odd unit count,
a sizing whose cs differs from the design's C1, and a missing sizing file. tests/test_block_sc_core.py
fails on any unshielded crossing in the built JSON and draws `tests/cases/sc_core_crossing`, a
floorplan that runs vg among the phase tracks, whose four crossings it requires to be listed as
unshielded. With the harvested templates cached, `gonlay block sc_core` took 3.8 s on all cores
and 3.7 s under `taskset -c 0,1` at commit c583e49, and 37.7 s on all cores and 29.2 s on two
from an empty cache, because the leaves' PCells and ring bars are harvested once.

## 11 Integrator

`gonlay block integrator` draws the integrator as one sc_core at the left and one ota_fc at its
right. Both blocks are drawn by their own generators with the options that make gives them
(`gonlay block sc_core` and `gonlay block ota_fc --from build/ota_fc.spice`) and are realised
with the top cell in one KLayout run. Before anything is written, each drawn block is compared
cell for cell with `build/block/sc_core.gds` and `build/block/ota_fc.gds` and its schematic with
the committed `cells/sc_core.spice` and `cells/ota_fc.spice`, so the integrator holds exactly
the blocks that are signed off on their own. The outputs are `build/block/integrator.gds`,
`build/block/integrator.spice` and `build/block/integrator.json` (outline, area, placement of
both blocks and the length of each top-level net). The schematic instantiates the two cells and
is committed as `cells/integrator.spice`.

The ports are those of the subcircuit below, labelled on Metal3 in the top cell (vout on Metal4).

    .subckt integrator vdd vss ibias vcm vin vout p1 p1b p2 p2b rst rstb
    xota  vdd vss ibias vcm vg vout ota_fc
    xcore vdd vss vcm vin vg vout p1 p1b p2 p2b rst rstb sc_core

The ports lie on the edges listed below.

| edge   | ports |
|--------|-------|
| left   | vcm, vin, p1, p1b, p2, p2b, rst, rstb |
| bottom | vdd, vout |
| top    | vss, on the OTA's top rail, 18.4 um below the block's top edge over sc_core |
| right  | ibias |

### 11.1 Floorplan

The OTA is placed mirrored about the x axis, so that its vdd rail and PMOS tier lie at the bottom
and its channel 30.2 um above that rail. From the bottom, the channel holds out, inp, inn and
ibias, in the order of vo and vg at sc_core's right edge. vg and inn share one Metal3 row and vo
and out the row 1.8 um below it, so vg and vout are each one straight run and no top-level wire
crosses vg. Along the channel the vcm run to inp lies between them. vout's port is a Metal4
column to the bottom edge. vdd is the OTA's bottom rail drawn on under sc_core to its left-edge
port. vcm leaves inp downward and runs under sc_core, 0.6 um above that rail and 1.86 um below
the phase tracks. The outermost phase track, rstb, couples 2.1 fF to that vcm run in the
extraction, against at most 0.18 fF from the other phases, and rstb moves only when reset ends.
vss climbs from the OTA's top rail and runs above the capacitor array's
outline to sc_core's left-edge port, so the switches' rings reach the vss label only through
that strap. No top-level wire crosses a phase line or enters the array. The floorplan below is
drawn by `doc/floorplan.py` from the GDS of commit 7fa4541.

![integrator floorplan](doc/integrator_floorplan.png)

The top-level nets have the lengths below.

| net | vg    | ibias | vout   | vdd    | vss    | vcm    |
|-----|-------|-------|--------|--------|--------|--------|
| um  | 95.53 | 98.69 | 125.58 | 137.43 | 228.16 | 258.06 |

The block is 316.9 x 121.3 um (38456 um2, 2.61 times as wide as high), against the stretch
row's 30000 um2. The two blocks alone take 33297 um2, so the row cannot be met by placement
alone. Placed the other way up, with vg and inn on one row, the OTA stood 60 um below sc_core's
top and the block took 52878 um2. The area is printed by signoff and listed in `signoff/pending`.

With make's harvested templates, `gonlay block integrator` took 4.3 to 4.7 s on all cores and
4.4 s under `taskset -c 0,1` at commit 8da2eb1. From an empty cache the 31 templates of both blocks are
harvested, which took 63.4 s on two cores while the blocks were drawn one after the other. Both
blocks are now drawn at the same time, and the command took 37.0 s on two idle cores
(`taskset -c 6,7`, 56.9 s of CPU) with byte-identical GDS.

### 11.2 Benches

int_step and int_ped drive the integrator from 5 ns PULSE phases of a 20 us cycle, with rst high
for the first cycle, 250 nA of ibias fed from vdd and 1 pF on vout. vout is read 50 ns before
rst falls and before each falling edge of p2. Each run steps at most 20 ns and saves only vout
and the vdd current. Both print no figure when vout leaves 0 to vdd or starts more than 50 mV
from vcm.

The figures hold with each complement (p1b, p2b, rstb) switching together with its phase, as in
these benches. The dummies take back a switch's channel charge only when they turn on as or
after the switch opens, so a complement that leads its phase leaves that charge on the held
node, and a lead as long as the 5 ns edges takes the first step after reset past the gain-error
row at fast. vout is specified with 1 pF of load, as in the benches. A lighter load lowers the
phase margin, and with no load it fails the 55 deg row at fast and -40 C.

| bench    | input | prints |
|----------|-------|--------|
| int_step | vin - vcm of +0.2, -0.2, -0.2 and +0.2 V, then one cycle at vcm | gain_error_pct, the step error (vout[k] - vout[k-1]) / ((vin[k] - vcm) C1/C2) - 1 of largest magnitude with its sign, net_gain_error_pct, the same with the change of the zero-input cycle taken from each step, and isupply_ua, the mean of -i(vdd) over the cycle of the last step |
| int_ped  | vin at vcm for eight cycles | pedestal_mv, (vout[8] - vout[1]) / 7 |

The zero-input cycle holds the part's own OTA offset times C1/C2 and its pedestal, so
net_gain_error_pct judges the transfer of C1's charge alone, as the mismatch row needs
(section 6.5). C1/C2 = 1 is a parameter of the deck, so a fault in the array cannot move its
own reference. Both decks were first run on ideal integrators in tests/test_int_step_bench.py and
tests/test_int_ped_bench.py, with each answer computed by hand from charge conservation. An OTA
of gain 1000 is read within a tenth of its shortfall on positive and negative steps, a 1 Mohm
resistor from vdd reads 1.45 uA at 1.2 V with the reference current, and an offset of +-0.5 and
+-2 mV in the ideal OTA reads as that pedestal with its sign. The same +-2 mV moves every raw
step by about 1 % and leaves net_gain_error_pct at the finite gain's -0.2 %, and a charge into
vg before the first, the last or the zero-input cycle moves the net figure by its hand value
with either sign.

### 11.3 Measured figures

The table below gives the three rows at every corner. The schematic columns are `signoff sim
signoff/integrator.toml int_step` and `int_ped` with `--schematic` on `cells/integrator.spice`,
and the extracted columns are `signoff run signoff/integrator.toml`, which signed the
integrator off, both at commit 7fa4541.

| corner | temp | isupply_ua, schematic | extracted | gain_error_pct, schematic | extracted | pedestal_mv, schematic | extracted |
|--------|------|------|------|------|------|------|------|
| typ  | -40 C | 1.043 | 1.043 | -0.029 | -0.184 | -0.009 | +0.017 |
| typ  | 27 C  | 1.044 | 1.043 | -0.042 | -0.201 | -0.034 | -0.008 |
| typ  | 85 C  | 1.044 | 1.044 | +0.091 | -0.186 | -0.065 | -0.033 |
| slow | -40 C | 1.042 | 1.041 | -0.059 | -0.198 | +0.013 | +0.034 |
| slow | 27 C  | 1.042 | 1.042 | -0.041 | -0.188 | -0.004 | +0.016 |
| slow | 85 C  | 1.043 | 1.043 | +0.075 | -0.173 | -0.026 | -0.001 |
| fast | -40 C | 1.044 | 1.043 | +0.189 | -0.267 | -0.215 | -0.166 |
| fast | 27 C  | 1.044 | 1.044 | +0.222 | -0.327 | -0.340 | -0.279 |
| fast | 85 C  | 1.049 | 1.049 | -0.294 | -0.419 | -0.527 | -0.448 |

Every point meets its row: supply_current at most 3 uA, gain_error within 0.5 % and pedestal
within 1 mV. These figures are without mismatch. On each part the OTA's random offset
(ota_offset_sigma, section 9) adds C1/C2 times itself to vout every cycle, on top of the
pedestal and of every step. The row gain_error_mismatch, which takes that change out of each
step, holds over 40 mismatch samples at slow and -40 C, at -0.361 % at worst (section 6.5).
The supply current is the OTA's with its reference, and the switches draw nothing that shows.

The extraction lowers most steps by 0.12 to 0.19 %. The wiring adds capacitance across both
capacitors. Between vg and vout it adds 5.19 fF (4.66 fF of it inside cap_cc between C2's own
plates), and C1's top plate, which sits on vg in phase 2, adds 0.96 fF to vout, so C2 grows by
6.15 fF. C1 grows by the 4.75 fF between its own plates. By hand, (1 + 0.00475) / (1 + 0.00615)
- 1 = -0.14 %. Two parts lie outside this estimate and have not been traced: the negative
steps lose 0.24 to 0.27 % at fast and 0.22 % at 85 C, which removes the positive error that
the schematic shows there (section 6.1), and at 85 C the first step hardly moves. The extracted
pedestal lies 0.02 to 0.08 mV above the schematic's at every point. The phase couplings into vg
and C1's top plate of section 10, whose opposite-phase pairs differ by 7 to 28 aF (0.01 to
0.03 mV per edge at 1.2 V), are of that size, but the split has not been traced. The wiring
figures are from `signoff extract signoff/integrator.toml integrator` at commit 7fa4541.

The staircase of int_step below is vout against time on the extracted integrator at typ and
27 C, with the zero-input cycle after the last step, drawn by `doc/staircase.py` from a fresh
run at commit 7fa4541.

![int_step staircase](doc/int_step_staircase.png)

### 11.4 Transient budget

`benchmarks/int_transient.py` runs int_ped once at the slow corner (ss, 1.08 V, 85 C) on the
extracted integrator and sets its time points, wall time and the peak memory of ngspice
beside the plan's budget for one eight-cycle transient. It gates nothing.

The run below was made under `taskset -c 0,1` at commit 1703143 on the extraction of
`signoff extract signoff/integrator.toml integrator`, while other work loaded the machine. The
kit's resistor corner is not applied, because the extracted netlist holds no resistors.

| measure     | measured | budget |
|-------------|----------|--------|
| time points | 9338     | 50000  |
| wall time   | 10.6 s   | 30 s   |
| peak memory | 24.1 MB  | 500 MB |

The 20 ns step limit sets most of the points, 9000 over the 180 us of the run.

### 11.5 Planted fault

c1_one_unit_fewer removes one unit of C1 from `designs/integrator.yaml` (c1_units 3 beside
c2_units 4). Its build draws sc_core and the integrator again and commits both schematics, as a
designer would, so the array is drawn 3:4 and LVS still passes. sc_core draws the counts that
the design gives, and notes a count of C2 that differs from what the sizing's cs and ci ask
for, because the gain-error row and not the generator is the judge of the ratio. Every unit is
then 1 pF / 3, each step falls 25 % short, and signoff's faults check requires
spec:gain_error to fail. tests/test_fault_copies.py plants the fault in a copy of the project,
runs its build and shows that signoff's lvs passes there for sc_core and the integrator.

### 11.6 Refused inputs

The inputs below are refused with a message, a non-zero exit and no output
(tests/cases/integrator/): a missing sized OTA netlist, committed schematic or built layout of
either block, a built layout or committed schematic that differs from the block drawn here, a
sizing file whose cs, ci, clock or ibias differ from the design's or that lacks a role of
ota_fc, and a port of either block that is absent.

## 12 Guard rings and the kit's rules

Each kind of guard ring has its own rule in rules/, and `make rules` runs both on every MOS cell
(pair, mirror, mirror_p, tgate, tgate_vg and tgate_reset) and on the blocks ota_fc, sc_core and
integrator, as CI does. The ptap ring rule, `rules/ptap_ring.py`, passes only
when every NMOS gate lies in the hole of a closed, contacted ptap ring with a closed Metal1
loop, and when every ptap reaches the cell's vss label through metal and vias alone, never
through the substrate. The n-well ring rule, `rules/ntap_ring.py`, asks the same of every PMOS
gate and ntap ring, with the ring's Activ wholly inside the NWell that also holds the gate, and
a metal path to the vdd label. Both share `rules/rings.py`, and "Guard-ring rules" in rules/
gives their definitions and messages. The planted fault guard_ring_removed (`tests/faults/`)
removes the pair's ring, and signoff's faults check requires the ptap rule to fail on it.

The kit's latch-up rule LU.b (every NMOS Activ within 20 um of a ptap tie) and its wide-line
spacing rules are judged by signoff's DRC, which runs the kit's own deck. The project writes no
check of its own for a rule of that deck. The generators place substrate and well ties so that
the latch-up rules hold by construction, because every device sits inside its own ring, and the
deck reports no latch-up violation on pair, mirror, mirror_p, tgate, tgate_vg or tgate_reset.

## 13 Layout of the repository

The folders are used as below.

| folder         | contents |
|----------------|----------|
| gonlay/tech    | SG13G2 layers, rule values with their rule names, track grids and via templates |
| gonlay/klayout | scripts run by `klayout -zz -r` (harvest, realise) and their callers |
| gonlay/prim    | primitive generators (capcc, pair, mirror, tgate, single), MOS rows, tap rings, routing on grids |
| gonlay/block   | the sized-netlist reader, the blocks ota_fc, sc_core and integrator and what they share |
| gonlay/roles.py | the OTA's roles and the common-centroid orders, read by prim, size and block |
| gonlay/size    | relations of the notes and their worked values, MOS tables and Pelgrom constants, switch constants, OTA and switch sizing, the budgets and their comparison with ngspice |
| gonlay/sim     | the project's own ngspice runs (headers, run folders, one thread each), the extracted switches against the sizing |
| designs        | designer's choices |
| cells          | committed schematics, generated ones marked with their generator |
| benches        | ngspice decks shared by signoff and the tests |
| rules          | the ptap and n-well ring rules and their shared part |
| signoff        | configurations, the locked limits and `pending` |
| doc            | the table of the design review, the block floorplans and their script, the step run on the drawn core, the int_step staircase and its script, the vg-side gates under mismatch (`vg_mismatch.py`) and the tries recorded for the mismatch row (doc/attempts) |
| tests          | pytest, with own inputs in tests/cases and planted faults in tests/faults |
| benchmarks     | measurements of speed that gate nothing (`threads.py`: CPU over wall time of one ngspice run, `int_transient.py`: the integrator's transient budget) |
