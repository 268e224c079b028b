..
   ---------------------------------------------------------------------------
   design_review.rst  known faults of the plan and their cover
   ---------------------------------------------------------------------------

=============
Design review
=============

gonlay turns sized netlists into DRC- and LVS-clean IHP SG13G2 cells, and its first block is a
stray-insensitive switched-capacitor integrator with a folded-cascode OTA. The plan for it
(gonlay architecture) was examined against the requirements before design work began, and the
fourteen findings, DR-1 to DR-14, are given in Design review of the plan, section 1 (Findings).
Their fixes are part of the plan. This document records for each finding what covers it, which
is either a test or run that exists now or the step of gonlay architecture, section 9 (Order of
work) that will build the cover. Steps are cited by number and name (for example step 7, sim).
Steps 1 to 3 are built, with both parts of step 2, size (the OTA, then the switches and the
per-cycle offset budget), both issues of step 4, the mirrors and the switch cells, step 5,
the block ota_fc, and both issues of step 6, the block sc_core with the int_loop bench and then
the integrator with int_step, int_ped and the C1 fault.


1 Findings of the plan review
=============================

The fourteen findings are listed below with the severity given in Design review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 7 31 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - With the switches held in phase 2, vg sees only capacitors and a gate, so leakage sets
       the operating point of the phase-margin bench. A stand-in OTA sat at 1.060 V of a
       1.08 V supply at ss and -40 C, and the margin would have been taken around a saturated
       OTA.
     - int_loop adds 1 GH from sc_core.vo to vg on the sc_core side of the probe and gives no
       figure when ``|vout - vcm|`` exceeds 10 mV at the operating point. A test shows that ten
       times the inductance moves the margin by less than 0.5 deg.
     - benches/int_loop.sp holds ota_fc and sc_core in phase 2 with lbias = 1 GH from
       sc_core.vo to vg and refuses a figure when the OTA output sits more than 10 mV from
       vcm. tests/test_int_loop_bench.py reads two-pole references of 44.96 and 60.0 deg within
       1 deg, reads a loop that falls through 1 twice at its last fall, and requires no figure
       for a loop that never reaches 1 and for offsets of +-11 mV (+-9 mV still gives one).
       Ten times the inductance leaves the margin on cells/ota_fc.spice with a stand-in core
       unchanged, well inside 0.5 deg. The operating point sits within 0.12 mV of vcm at every
       corner of signoff's run.
   * - DR-2
     - high
     - A fault patch to designs or generators leaves the copied build as it was, so every
       fault would pass and the faults check would fail at every landing. A C1 fault drawn in
       the layout alone fails LVS first, and a bench that took its reference ratio from the
       build would read the faulted ratio as correct.
     - Each fault entry has a build step that remakes the netlists and layouts in the copy
       with relative paths, so the layout and the schematic change together. The reference
       C1/C2 = 1 is written in the deck, and a test shows that the copy of each non-LVS fault
       still passes LVS.
     - For the capacitor array, benches/cap_ratio.sp writes its drawn ratio C1/C2 = 1 in the
       deck. The guard-ring fault (guard_ring_removed in signoff/prims.toml) remakes
       build/pair.gds in the copy with ``.venv/bin/gonlay prim pair ... -o build/pair``, a
       relative path, and signoff's faults check runs the ptap ring rule on it. Its copy fails
       LVS as well, because the ring is the pair's only substrate tie (see section 4, Cover
       added with the input pair). The cascode fault of signoff/integrator.toml remakes the
       sized netlist, the block and its committed schematic in the copy with relative paths
       and fails spec:ota_dc_gain. test_fault_copy_passes_lvs of tests/test_fault_copies.py
       plants it in a copy of the project, runs its build and shows that signoff's lvs passes
       on the copy. The short fault remakes the block and fails lvs. The C1 fault
       c1_one_unit_fewer sets c1_units to 3 beside c2_units 4 in designs/integrator.yaml, and
       its build draws sc_core and the integrator again and commits both schematics, with
       relative paths. benches/int_step.sp writes C1/C2 = 1 in the deck, and
       tests/test_int_step_bench.py reads an ideal integrator with C1 = 2 pF as about +100 %.
       signoff's faults check catches the fault by spec:gain_error, and
       test_fault_copy_passes_lvs shows that sc_core and the integrator pass LVS on its copy.
   * - DR-3
     - high
     - With KLAYOUT_PATH unset or the kit named ``nokit``, every device would be drawn by
       klayout.db and the run would exit 0. The template cache would later serve that harvest
       for PCell devices, and an extraction that found almost nothing would still be labelled
       post-layout.
     - A missing kit, KLAYOUT_PATH or PCell library is an error. The klayout.db drawers run
       only on a named list of PCell defects or with ``--draw db``, and the cache key holds
       the drawer, kit and KLayout versions. pex fails on zero capacitance, a missing port, or
       a total wiring capacitance outside a band around signoff's CELL.wiring_fF.
     - tests/test_kit.py covers the errors and the cache key. PDK_ROOT set to the made-up kit
       name ``nokit``, a missing PCell library and a missing KLAYOUT_PATH folder are errors,
       and the harvest cache key holds the parameters, drawer, kit version and KLayout
       version. The db drawers are not built yet (step 10, stretch rows and klayout.db
       drawers), and neither are the pex checks (step 8, pex).
   * - DR-4
     - high
     - Taken over the whole 10 us phase, ts = Ron C ln(1/eps) allows 1.45 Mohm, but the
       locked tgate_ron_peak row is 100 kohm at every corner. At ss, 1.08 V and -40 C the
       measured peak Ron was 814 kohm for Wn = 0.15 um, 223 kohm for 0.5 um and 91 kohm for
       1 um (Wp = 3.5 Wn).
     - The sizing requires settling to 0.05 % within a tenth of the phase at that corner,
       which gives Wn of at least 1 um. Charge injection is then checked at ff and 1.32 V.
     - ``gonlay size`` takes the smaller of the locked 100 kohm and the 131.6 kohm that settles
       C1 to 0.05 % in 1 us, holds the input switches to 0.9 of it at every corner and both
       supply ends, and picks the least NMOS width on a 0.02 um grid with Wp = 3.5 Wn (1.02 and
       3.56 um). tests/test_size_switches.py checks the limit against the hand value, that the
       slow cold corner is the worst, that one grid step narrower misses the share and that
       tgate_ron on the sized gate reads at most 100 kohm there (89.4 kohm). ``gonlay prim
       tgate`` draws that size, and signoff's run of signoff/prims.toml measures 89.38 kohm on
       the extracted cell at slow and -40 C.
   * - DR-5
     - high
     - signoff fails a pending row under which nothing fails, such as a stretch row or a
       fault not yet written, and it stops with an error on a key that names no check of the
       configuration. The first landing would have failed.
     - A row keyed NAME:CHECK stands only while something fails under it. Everything not
       built is listed under the key ``gonlay:``, which signoff leaves to the project.
     - signoff/pending and ``signoff run`` in .ci/run.
   * - DR-6
     - high
     - The raw per-step figure carries delta = Vos C1/C2 + Q/C2, which the gain-error budget
       left out. With A0 = 63 dB, Vos = 0.45 mV and 0.3 mV of injection the pedestal of
       0.75 mV is met, but the gain error of 0.15 + 0.375 = 0.52 % misses its row.
     - The sizing holds 1/(alpha A0) + ``|delta|`` / 0.2 V under 0.5 % at the worst corner,
       with delta at most 0.4 mV and A0 at least 66 dB.
     - ``gonlay size`` budgets A0 for the gain error row as 1 / (alpha (0.5 % - 0.4 mV / 0.2 V))
       at every corner and temperature with vout at vcm -+ 0.2 V, and reports the OTA's
       systematic share of delta. tests/test_size_integrator.py checks the budget against a
       hand value (56.48 dB at alpha 1/2) and that the built budget carries the line. The
       switch and leakage shares of delta come with part 2 of step 2.
   * - DR-7
     - high
     - ngspice runs two threads by default, and the kit's .spiceinit does not change that.
       Eight runs at once on eight cores took 143 s against 21.7 s with one thread each, and
       two runs on two cores took 899 s against 14.5 s.
     - Every run that gonlay starts appends ``set num_threads=1`` to its copy of .spiceinit,
       the worker pool follows ``os.sched_getaffinity``, and a test shows one run's CPU time
       close to its wall time.
     - tests/test_sim_run.py checks one ngspice run's CPU time against its wall time and the
       appended ``set num_threads=1``. The pool comes with step 7, sim.
   * - DR-8
     - high
     - The CI budget was set against the wrong limit. The requirement is 60 minutes, while
       the parts of the plan added to 280 core-minutes (140 minutes on two cores) for counted
       work of about 40 core-minutes.
     - CI has one budget of 60 minutes, measured under ``taskset -c 0,1``, with a
       core-minute budget per part. .ci/run prints the time of each step.
     - .ci/run prints the time of each step and is run under ``taskset -c 0,1`` for the
       budget, which covers step 1. The closing note of the step records the times.
   * - DR-9
     - medium
     - The pedestal contains Vos C1/C2 and the worst step contains the pedestal, so the
       Verilog-A model counted the offset up to three times. With Vos = 0.4 mV and 0.2 mV of
       injection it would drift 8.0 mV in 8 cycles against 4.8 mV from the transistors.
     - The model takes two parameters from one int_step run, g = (d+ - d-) / 0.4 V and
       delta = (d+ + d-) / 2, and delta is cross-checked against int_ped.
     - Not built yet (step 9, views).
   * - DR-10
     - medium
     - The gm ro of sg13_lv_nmos at 0.5 uA and L = 2 um fell from 35 at tt, 27 C and
       Vds 0.25 V to 27 at ff, 85 C and Vds 0.15 V, which limits the folded cascode to about
       57 to 61 dB. The locked fast corner runs only at 1.32 V, so that point was never
       simulated.
     - The sizing budgets the NMOS cascode at 1.08 V with vout at vcm - 0.2 V. ``gonlay sim``
       sets process, vdd, temperature and passives independently, and the crossings of
       gonlay architecture, section 6 (Corners closing) are run before the corners close.
     - ``gonlay size`` budgets A0 of at least 1 / (alpha eps) at ff, 85 C and 1.08 V with vout
       at vcm - 0.2 V, vcm and vcm + 0.2 V, and chooses the cascode and mirror lengths from it.
       It simulates the sized schematic at that point with ota_ac, and
       tests/test_size_integrator.py checks that the budget line and the three measurements
       are there. signoff measures 71.06 dB at fast and 85 C on the extracted block. The
       crossings (step 7, sim) are not run yet.
   * - DR-11
     - medium
     - ``gonlay sim`` was a foreground sweep longer than a shell command may run. Its 174
       runs, or 720 with mismatch on every bench, take 15 to 40 minutes on eight cores, and
       with atomic writes an interrupted sweep would leave nothing.
     - The figures of each run are kept so that a sweep resumes, ``--mc`` applies only to
       benches with a mismatch row, and the sweep is not part of CI.
     - Not built yet (step 7, sim).
   * - DR-12
     - medium
     - The first step came to about eight hours of work.
     - Step 1 covers only the part of the technology that the capacitor array needs. The MOS
       grids move to the pair step, and simulation, extraction and views are separate steps.
       At most three whole signoff runs are planned per step, with
       ``signoff sim BENCH --corner`` between them.
     - The order of work itself. Step 1 covered only the capacitor array part of the
       technology, and the MOS templates and routing grids came with step 3, prim pair.
   * - DR-13
     - medium
     - A budget in seconds hid the time step and the saved vectors. A toy integrator of 41
       devices over 180 us took 18 s at a 5 ns step and about 80 s at 1 ns, where 160 vectors
       used 245 MB, and an extracted integrator with about 1000 vectors would need about
       1.4 GB per run.
     - Benches use a maximum step of 20 to 50 ns (the output agreed within 1.4 uV across
       steps) and save only the measured nodes and the vdd current. The budget counts time
       points and peak memory.
     - benches/int_step.sp and benches/int_ped.sp step at most 20 ns and save only v(vout)
       and i(vdd). benchmarks/int_transient.py runs int_ped at slow on the extracted
       integrator and prints its time points, wall time and the peak memory of ngspice beside
       the budget of gonlay architecture, section 7 (README section 11.4). It gates nothing.
       The sim part comes with step 7, sim.
   * - DR-14
     - none
     - No fault. The peak Ron of the planned switch is 87 to 91 kohm at the slow cold corner,
       inside 100 kohm. Cutting cascode L to the kit minimum lowers gm ro about 2.5 times for
       NMOS and 10 times for PMOS, so the cascode fault should break the gain row. The C1/C2
       mismatch sigma comes to about 0.055 %, inside 0.1 %.
     - None is needed, because the plan is sound on all three points.
     - The Ron figure is confirmed by tgate_ron on the extracted tgate (89.38 kohm at slow and
       -40 C), and the gm ro figure by the cascode fault, whose extracted copy reads 55.3 dB
       at slow and 85 C against 71.06 dB for the block as sized. For the
       ratio sigma, the step 1 run of ``signoff run signoff/prims.toml`` measured 0.0583 %
       over 40 samples against the hand estimate of about 0.055 %.


2 Cases of the second review
============================

A second review of the plan is collected in issue 4. Its cases are listed below, and there is
one so far.

.. list-table::
   :header-rows: 1
   :widths: 8 32 26 34

   * - Case
     - Failing case
     - Fix
     - Status and cover
   * - Issue 4, case 1
     - A guard ring or ground rail with no metal path to vss passes every check. If the
       router leaves out the strap from the ptap ring of the input pair to vss, or the
       top-level vss strap between sc_core and ota_fc, each piece still taps the substrate.
       LVS shorts grounds that tap the substrate, the extracted netlist carries the same ideal
       short, every simulated row passes, and the ring rule asks only for a closed, contacted
       ring covered by Metal1.
     - The ring rule also traces metal and vias, without the substrate, and fails any ptap
       ring or other substrate tap that has no metal path to the vss pin of the cell.
     - The ptap ring rule (rules/ptap_ring.py) traces Cont, the metals and their vias from
       every ptap, ring or not, to a metal shape under the cell's ``vss`` label, and never
       through Activ, GatPoly or the substrate. tests/test_ptap_ring_rule.py fails a ring tied
       only through the substrate, a lone tap without metal to vss, a ring tied only through
       Activ or GatPoly and each missing via of the stack. Make and CI run the rule on every
       MOS cell and on the blocks ota_fc, sc_core and integrator. tests/test_block_integrator.py
       removes the integrator's top-level vss strap over sc_core's array and requires the rule
       to fail the switches' rings.

Note that cap_cc has no substrate tap, so its extraction shows the substrate untied. The pair's
ptap ring is strapped to its vss track at both ends.


3 Findings of the sizing and primitive review
=============================================

The sizing and primitive steps were reviewed once more before they were started, and five
findings, DR-15 to DR-19, are given in Design review of the plan, section 3 (Review of the sizing
and primitive steps). They are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 7 31 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-15
     - high
     - Leakage of the off switches into the virtual ground was missing from the per-cycle
       offset. With an ideal OTA and the planned gates the integrator drifted -1.24 mV per
       cycle at tt, 1.2 V and 85 C.
     - delta counts leakage into vg over a whole cycle at 85 C at both supply ends, the
       vg-side switches are sized for Ron at vcm and leakage together, the tgate gets a droop
       bench, and ``gonlay size`` runs a zero-input integrator with the sized switches.
     - ``gonlay size`` measures the leakage of open and closed sg13_lv_nmos and sg13_lv_pmos by
       terminal, with its channel, junction and gate parts, at every corner and temperature
       and at both supply ends, and counts it into delta at all 21 conditions. The vg-side
       gates are NMOS only.
       tests/test_size_switches.py checks that the budget covers 85 C at both supply ends,
       that the vg-side gate has no PMOS, the droop of benches/tgate_leak.sp against the kit's
       currents times 10 us over 1 pF, and the zero-input integrator's drift against the
       leakage on vg and C1's top plate times 20 us over C2. The project's own rows
       tgate_vg_droop and tgate_reset_droop hold the extracted vg-side gates to +-0.069 mV in
       10 us on 1 pF, the part of the leakage share that the OTA's input current leaves.
   * - DR-16
     - medium
     - The primitive rows were looser than the offset budget they feed. A pair at +0.45 mV
       and two switches at +0.3 mV pass every primitive row and give 1.05 mV per cycle.
     - ``gonlay size`` allots delta to offset, injection and leakage, and each primitive step
       tightens its rows through [limits] in the project's configuration.
     - ``gonlay size`` splits the 0.4 mV by the design file's allotment (OTA 0.15 mV, charge
       0.05 mV, leakage 0.2 mV), checks every share and delta itself at every condition, and
       writes what the OTA's systematic offset leaves to the pair (pair_offset_max_mv). The
       project's own row pair_offset_share in signoff/prims.toml holds pair_dc.vos_mv to
       -0.022 to 0.022 mV, because signoff's [limits] holds only its own bars and not a row's
       bounds. tests/test_size_switches.py checks the budget arithmetic (shares just under and
       just over 0.4 mV, shares of each sign, the worst point in either order, a missing kit
       constant) and that the row lies within the built share. The rows tgate_pedestal_share
       and tgate_vg_pedestal_share hold both switch cells' pedestals to 0.05 mV, within the
       charge allotment, and tests/test_size_switches.py checks them and the droop rows
       against the built shares.
   * - DR-17
     - medium
     - An m:n mirror could not draw the OTA's mirrors, which need one reference feeding several
       outputs.
     - The mirror takes one reference and any number of outputs around one centroid, and
       mirror_p is signed off as the folding-source cell.
     - The sizing writes the shared references as roles of one unit size with one
       common-centroid order each (bias, reference:tail:pmos_reference:generator = 6:12:2:1,
       and fold, reference:a:b = 2:8:8). ``gonlay prim mirror`` draws any ratio with one
       reference (tests/test_mirror.py draws 1:1, 1:3, 2:3, 1:2:2 and 3:1 and checks unit
       counts and equal centroids in both rows, and reads the sizing's 6:12:2:1 and 2:8:8 whole).
       signoff/prims.toml signs off mirror (6:12) and mirror_p (2:8:8 with cascodes 2:2:2 and
       the replica) with drc, lvs and pex, and the mirror_dc and mirror_p_dc benches.
   * - DR-18
     - medium
     - The primitives read sizes that the sizing did not write, and the cascode bias made
       inside the OTA left mirror_dc no bias to run at.
     - build/size/integrator.json has a devices section per role (w, l, ng, unit count and
       order) and each cascode gate voltage at the hard points, and each primitive names a
       missing key in its error.
     - tests/test_size_integrator.py checks that every role of the devices section matches the
       instances that the netlist groups under its role line, and that the three cascode gates
       are given at the four compared points. ``gonlay prim pair`` reads devices.pair (kind,
       model, w_um, l_um, units and order), and tests/test_pair.py runs the refused inputs of
       tests/cases/pair_bad_input.yaml, among them a missing sizing file and one without
       devices.pair.w_um, whose error names the key. ``gonlay prim mirror`` reads the role and
       its cascode role and the cascode gate's wiring (cascode_gates_v.ROLE.gate, stacked or
       port), and tests/cases/mirror_bad_input.yaml refuses a sizing without that key and one
       without devices.fold_cascode.w_um, each named in full. mirror_dc runs the mirror at the
       sizing's ibias with its stacked cascode gates on the reference, and mirror_p_dc feeds
       cg from the sizing's triode generator under the cell's replica unit, so both benches
       bias the cascodes as the OTA does. The switch sizes come with part 2 of step 2, and the
       tgate's errors with step 4. ``gonlay prim tgate`` reads devices.switches.POSITION
       (cell, wn_um, wp_um, l_um), and tests/cases/tgate_bad_input.yaml refuses a missing sizing
       file and one without the position's wn_um.
   * - DR-19
     - medium
     - The cascode-L fault could not both build and fail its row, because a sizing that keeps
       choosing L ignores the patch and one that refuses a missed row crashes the build.
     - A size fixed by the designer is taken as given, the netlist is written and the
       predicted miss is listed. ``gonlay size`` refuses only when it chooses every size and no
       choice meets the rows.
     - tests/test_size_integrator.py fixes both cascode lengths at the kit's minimum (0.13 um)
       in a copy of the design file and checks that the netlist is written and the gain miss
       is listed. The fault cascode_l_minimum of signoff/integrator.toml builds this way
       (DR-20).


4 Cover added with the input pair
=================================

The guard-ring fault removes the ring and its strap from the pair's generator. The ptap ring rule
then prints ``NMOS gate outside every closed ptap ring`` for each of the ten gate fingers, which is
what signoff's faults check looks for. The faulted layout does not pass LVS. The patch was applied
to a copy of the generator outside signoff, the pair was drawn from it, and signoff's drc and lvs
were run on that layout. LVS reported ``untied_substrate``, an extra net that holds the bodies of
the pair, because the ring is the only substrate tie of the cell, and the kit's deck reported
LU.b. A check
that only looked at LVS would thus also catch this fault, but it is the ring rule that the fault
entry names.


5 Cover added with the mirrors
==============================

The n-well ring rule, rules/ntap_ring.py, shares rules/rings.py with the ptap ring rule and is
run by ``make rules`` on every MOS cell. tests/test_ntap_ring_rule.py draws an ntap ring with a
gap, a ring whose Activ leaves the NWell, a ring with no contacts, a PMOS gate outside every
ring, a ring with no strap to vdd, a missing GDS and a missing cell, each of which fails, and a
clean ring, which passes. A ring of ntap1 bars whose NWell covers only the bars fails the rule
too, because the PMOS gates inside then sit in another well, so the generator draws one NWell
over the ring and everything inside it.

The first sizing of the bias mirror (0.71/2 um, gm/Id 28) left mirror_ratio_sigma at 6.4 % and
mirror_ratio_error at 2.25 % (ff, 85 C). ``gonlay size`` now holds the bias mirror to 0.8 of the
sigma row by its length, and the design file sets the gm/Id that keeps the reference diode's
Vds near 5 UT at ff and 85 C. Both rows are met on the extracted cell, as section 8 (Current
mirrors) of "gonlay" gives.


6 Findings of the block review
==============================

The block steps were reviewed before they were started, and four findings, DR-20 to DR-23, are
given in Design review of the plan, section 4 (Review of the block steps). They are listed below
with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 7 31 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-20
     - high
     - Cutting only one cascode role to the minimum length leaves 62.9 or 57.6 dB, and a
       sizing that searches the other lengths again wins gain back, so the cascode fault can
       be planted so that it is not caught.
     - The fault fixes both cascode roles at 0.13 um and pins every other size.
     - tests/faults/cascode_l_minimum.patch fixes fold_cascode and load_cascode at 0.13 um
       and pins every other role to the committed devices section. The test
       test_cascode_fault_copy_misses_the_gain_row of tests/test_size_integrator.py applies
       the patch to a copy and checks that ``gonlay size`` predicts at most 57 dB (55.5 dB) and
       lists the miss. signoff's faults check catches the fault by spec:ota_dc_gain (55.3 dB
       at slow and 85 C on the extracted copy).
   * - DR-21
     - medium
     - The step formula read -200 % on negative steps, and the mean i(vdd) is negative.
     - Each step is divided by its own signed input, and isupply_ua is the current that vdd
       delivers.
     - benches/int_step.sp divides each step by (vin[k] - vcm) C1/C2 with that cycle's sign
       and prints the mean of -i(vdd) over the last whole cycle. tests/test_int_step_bench.py
       reads an ideal OTA of gain 1000 within a tenth of its shortfall with either sign first,
       a 1 Mohm resistor from vdd as +1.45 uA with the reference current, and a current that
       stops before the last cycle as not counted. signoff reads 1.041 to 1.049 uA on the
       extracted integrator (README section 11.3).
   * - DR-22
     - medium
     - No vg-side switch that meets 100 kohm keeps delta within 0.4 mV. A CMOS 1/3.5 um gate
       gave -1.94 mV per cycle at ff, 1.32 V and 85 C with an ideal OTA.
     - s3, s4 and the reset gate are held to 600 kohm at vcm at ss, 1.08 V and -40 C, and
       their size is chosen with the zero-input integrator at ff and 1.32 V at -40 and 85 C.
     - ``gonlay size`` keeps every gate of the design's lists that meets 0.95 of 600 kohm at
       vcm at every condition, runs the three smallest on benches/int_zero.sp at those two
       points and keeps the one that drifts least. It chose an NMOS gate of 0.74 um
       (556.7 kohm predicted), which drifts -0.063 and -0.130 mV per cycle there. The cell
       tgate_vg is drawn by ``gonlay prim tgate --position s3 --half-dummies``, and the project's
       own row tgate_vg_ron_vcm holds it to 600 kohm at vcm at every corner (562.7 kohm on the
       extracted cell at slow and -40 C). The sizes drawn now are fixed in the design file
       (DR-24 under mismatch). ``gonlay block sc_core`` places each cell where the sizing
       names it, and tests/test_block_sc_core.py checks that each position's drawn devices
       are the sized ones.
   * - DR-23
     - medium
     - A two-row common-centroid order has no centre cell for a role of one unit, and the
       bias mirror must fold to keep the block within 3:1.
     - A leaf with an odd role folds into an odd number of rows.
     - ``gonlay prim mirror --rows N`` cuts the palindrome order into N rows, which puts a
       one-unit device in the centre cell of an odd row count and refuses it with an even
       one. The bias mirror is drawn as 3 x 7 (TRTTPRT, TRTGTRT, TRPTTRT), and
       tests/test_mirror.py checks every device's two-dimensional centroid in both arrays,
       the generator unit in the centre cell and the refusals. The block is 1.99 times as
       wide as high, which tests/test_block_ota.py holds to at most 3.


7 Cover added with the switch cells
===================================

The drawn switches gave two findings that no review had named. A switch drawn as two fingers of
half its width read 810.8 kohm at vcm (tgate_vg at slow and -40 C) and 109.5 kohm at the peak
(tgate), against 562.7 and 89.4 kohm for the single devices that the sizing predicts, because a
narrower channel has a higher threshold. Both rows failed on the extracted cells, and each
switch is now one finger of its whole width. The clock track nearer the gates coupled 0.045 fF
more onto b than the other, which moved tgate's extracted pedestal to -0.064 mV at fast and
85 C and missed tgate_pedestal_share. The clock tracks are now ordered per cell so that the
two couplings balance, and the rows are met. ``make switches`` sets every extracted switch
figure beside its prediction after signoff's run, and tests/test_sim_extracted.py covers that
comparison on small inputs.

The extracted netlists give some devices junction areas that the drawn diffusion does not hold
(tgate's NMOS dummy on b has as = 7.92 um2 and ps = 58.7 um, where the drawn NMOS diffusions on
b come to about 0.7 um2). The droop rows are met with these netlists, and the cause has not been
traced.


8 Cover added with the OTA block
================================

The block step found three faults of its own, each mended with its case. The mirror generator
ran every drain up past its gate contact, which at the 0.13 um cascodes of the cascode fault
merged the drains of the load and the folding sources with their gates: the faulted copy failed
LVS with out joined to pmos_gate, pmos_cascode_gate and mirror_in. A row whose gate brings the
contact within Metal1 spacing of the drain stripe now takes its drains down, and
tests/test_mirror.py draws such a row. The sizing drew the pair as one finger per unit while
the pair generator draws two, and sized the generator at 0.26 um, which the kit's PCell widens.
The devices section now gives each role's finger count, every finger is at least 0.3 um, and
tests/test_block_ota.py checks that the drawn schematic holds exactly the sized devices and the
dummies. gonlay/size and gonlay/prim imported each other. The roles and the common-centroid
orders now live in gonlay/roles.py, and tests/test_roles.py checks that neither gonlay/size
nor gonlay/roles imports gonlay/prim.

signoff's LVS passed a folded mirror while its schematic held 8 dummies fewer than the layout,
apparently because netgen merges parallel dummies whose terminals are all on the supply. The
schematic now lists every drawn dummy, and tests/test_block_ota.py counts them, but signoff's
LVS alone does not catch a wrong count of such dummies.


9 Finding of the integrator check
=================================

The integrator was assembled from the committed cells before sc_core was drawn, and one finding,
DR-24, is given in Design review of the plan, section 5 (Integrator check before the core is
drawn). It is listed below with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 7 31 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-24
     - high
     - At ss, wcs, -40 C and 1.08 V the -0.2 V steps end -0.78 % short, because s4 conducts
       near its threshold with its source on vg while C1's top plate sits about 0.2 V above
       it.
     - The vg-side switches are also sized with a full 0.2 V step of either sign through the
       sized OTA at the hard points, and ``gonlay size`` compares the step error with its
       prediction.
     - ``gonlay size`` runs benches/int_step_sized.sp (the sized OTA, the sized switches and
       cells/cap_cc.spice with the kit's MIM model and the corner's passives) with +0.2 V and
       -0.2 V first at five hard points on nine candidates, and kept the smallest whose worst
       step error lay within 0.25 %, half of the row, while delta kept 0.4 mV and its
       allotments. One cell for all three gates failed (-0.303 % at 0.82 um, and at 0.9 um the
       charge and leakage shares exceeded their allotments), so s4 had its own cell of
       NMOS 0.9 um, which gave -0.193 % at that point and delta -0.315 mV at ff, 85 C and
       1.32 V. A first choice of 0.8 um with 0.4 % as the bound read -0.64 % there on the
       extracted core (section 10), which is why half of the row was kept back.
       tests/test_int_step_sized.py runs the bench with today's sizes at ss, wcs, -40 C and
       1.08 V (outside the row, tests/cases/int_step_sized/) and with the chosen ones (inside),
       and reads an ideal OTA of gain 1000 within a tenth of its 0.2 % on either sign. The
       prediction misses the bench at that point and at two others, which signoff/pending
       lists (gonlay:check:step_prediction). The gain-error row itself is held on the drawn
       integrator in the next issue of step 6.
   * - DR-24 under mismatch
     - high
     - 25 of 40 mismatch samples at slow, -40 C stepped up to 39 % short.
     - s3 and s4 at 1.5 um, reset and s3r at 0.6 um.
     - Row gain_error_mismatch, -0.361 % at worst.


10 Cover added with the core block
==================================

``gonlay block sc_core`` draws the capacitor array and the five switches as one block with the
phase lines entering from the left edge on Metal3, below the switch row, and vg and vo on the
right edge. Its JSON lists every overlap of a phase net with vg or C1's top plate in the block
wiring and the leaves' own wiring, with the vss shape that shields it, and the built block has
none. tests/test_block_sc_core.py fails on any unshielded crossing in the built JSON and draws
tests/cases/sc_core_crossing, a floorplan that runs vg among the phase tracks, whose four
crossings are listed as unshielded. The list does not look inside the kit's PCells, where the
extraction finds all of the coupling between the phase nets and vg or C1's top plate (18 to
48 aF per pair, README section 10).

The step of the integrator was also run on the drawn core before the integrator is drawn
(``doc/core_step.py``, README section 10), and it gave two findings that no review had named.
The block wiring first added 1.2 fF across C2 and 1.1 fF from C1's top plate to vo, which
lowered every step by about 0.23 % at typ and 27 C. vo now runs below a second vss track and
vg and C1's top plate above it, which leaves 5.1 fF from vg to vo (4.9 fF of it in cap_cc and
the reset cell) and 0.9 fF from C1's top plate to vo. The first step after reset is off by up
to 1.8 %, because C1's top plate floats during reset at a voltage that leakage sets (0.725 V
at ff and -40 C) and the array couples it to vg by 18.0 fF. This was settled with the
integrator (section 11).


11 Cover added with the integrator
==================================

Before the integrator was drawn, the extracted sc_core and ota_fc were run together on the
step bench at the sizing's five hard points (``doc/core_step.py``), which is how the first-step
error above was found. A shield between interleaved units cannot bring 18 fF down to the one or
two that the row allows, so sc_core gained s3r, a second gate on rst, which holds C1's top
plate at vcm during reset. The same run then gave -0.37 % at worst, and the drawn integrator
gives -0.419 % at worst (fast, 85 C) after extraction, within the 0.5 % row (README section
11.3).

``gonlay block integrator`` draws both blocks in its own run and refuses to write anything
unless each equals its built layout cell for cell and its committed schematic, so the
integrator that signoff extracts holds exactly the blocks signed off on their own.
tests/test_block_integrator.py refuses each missing or differing block view and checks that vg
is the shortest top-level net.

