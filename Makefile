# ----------------------------------------------------------------------------
# Makefile  environment, layouts, tests and sign-off of gonlay
# ----------------------------------------------------------------------------
# Python 3.12 or later, called by path: `python3` on PATH may be older, and
# pyenv's versioned shims fail with an empty HOME.
PYTHON  ?= /usr/bin/python3
VENV    := .venv
BIN     := $(VENV)/bin
GONLAY  := $(BIN)/gonlay
SIGNOFF ?= signoff

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all venv build vg-benches rules test signoff switches clean

all: signoff

# ---- environment
venv: $(VENV)/.installed

# The checkout itself is put on the environment's path and the gonlay command
# is a small launcher, so no build backend is needed.
$(VENV)/.installed: requirements.txt
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 12) else "gonlay needs Python 3.12 or later, not " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/python -c 'import site; print(site.getsitepackages()[0])' > $(VENV)/site
	echo "$(CURDIR)" > "$$(cat $(VENV)/site)/gonlay.pth"
	printf '#!/bin/sh\nexec "%s/python" -m gonlay "$$@"\n' "$(abspath $(BIN))" > $(GONLAY)
	chmod +x $(GONLAY)
	touch $@

# ---- layouts and netlists
SOURCES := $(VENV)/.installed designs/integrator.yaml $(wildcard gonlay/*.py gonlay/*/*.py)

MOS_CELLS := pair mirror mirror_p tgate tgate_vg tgate_reset
VG_BENCHES := tgate_vg_ron tgate_vg_inj tgate_vg_leak tgate_reset_ron tgate_reset_inj tgate_reset_leak

build: build/cap_cc.gds build/ota_fc.spice build/size/tgate.spice build/size/tgate_vg.spice build/size/tgate_reset.spice \
       $(MOS_CELLS:%=build/%.gds) \
       $(VG_BENCHES:%=build/benches/%.sp) build/block/ota_fc.gds build/block/sc_core.gds build/block/integrator.gds

build/cap_cc.gds: $(SOURCES) gonlay/tech/sg13g2.yaml
	$(GONLAY) prim capcc --ratio 1:1 --dummy-ring -o build/cap_cc

# the sized OTA schematic, which signoff holds to the OTA's rows until it is drawn,
# and the sized switch schematics that gonlay size runs its switch benches on
SIZE_BENCHES := ota_ac ota_mc ota_loop tgate_ron tgate_inj tgate_leak int_zero int_step_sized

build/ota_fc.spice: $(SOURCES) $(SIZE_BENCHES:%=benches/%.sp) cells/cap_cc.spice signoff/integrator.limits.toml signoff/prims.limits.toml
	$(GONLAY) size integrator --cs 1p --ci 1p --fc 50k --eps 1e-3 --itot 3u

build/size/tgate.spice build/size/tgate_vg.spice build/size/tgate_reset.spice: build/ota_fc.spice

build/pair.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim pair --interdigitate ABBA --guard ptap -o build/pair

# the OTA's tail mirror from ibias, and its folding sources on one reference
build/mirror.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim mirror --ratio 1:2 --cascode --dummies 1 -o build/mirror

build/mirror_p.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim mirror --type pmos --cascode --dummies 1 -o build/mirror_p

# the input switch s1 (and s2), and the vg-side gate of s3 and s4
build/tgate.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim tgate --w-ratio 3.5 --half-dummies -o build/tgate

build/tgate_vg.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim tgate --position s3 --half-dummies -o build/tgate_vg

# the narrow gate of reset and s3r, which only act during reset
build/tgate_reset.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim tgate --position reset --half-dummies -o build/tgate_reset

# the OTA drawn whole from its sized netlist
build/block/ota_fc.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) block ota_fc --from build/ota_fc.spice

# the switched-capacitor core, its switches as the sizing names them
build/block/sc_core.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) block sc_core

# the integrator, both blocks drawn again in its own run and compared with the
# built ones and the committed schematics
build/block/integrator.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice build/block/ota_fc.gds \
                            build/block/sc_core.gds cells/ota_fc.spice cells/sc_core.spice
	$(GONLAY) block integrator

# The vg-side gates' decks are the tgate decks with the cell renamed, and the
# injection deck holds its input at vcm, where those gates work. signoff
# compares the committed copies in benches/ with these.
define vg_deck
	@mkdir -p $(@D)
	sed -e '1s/^\* tgate_\([a-z]*\):/* $(1)_\1:/' -e '1s/ tgate\([ ,]\)/ $(1)\1/' \
	    -e '1a * generated from $< by make, do not edit' -e 's/ tgate$$/ $(1)/' \
	    -e 's/^\.param vin      = {vdd\/2}  \$$ input held while the switch is closed$$/.param vin      = {vcm}    $$ input held at vcm, where the vg-side gates work/' \
	    $< > $@.partial
	mv $@.partial $@
endef

build/benches/tgate_vg_%.sp: benches/tgate_%.sp
	$(call vg_deck,tgate_vg)

build/benches/tgate_reset_%.sp: benches/tgate_%.sp
	$(call vg_deck,tgate_reset)

vg-benches: $(VG_BENCHES:%=build/benches/%.sp)
	cp $^ benches/

# ---- guard-ring rules on every MOS cell
rules: $(MOS_CELLS:%=build/%.gds) build/block/ota_fc.gds build/block/sc_core.gds build/block/integrator.gds
	@for cell in $(MOS_CELLS); do \
	  for rule in ptap_ring ntap_ring; do $(BIN)/python rules/$$rule.py build/$$cell.gds $$cell || exit 1; done; \
	done
	@for block in ota_fc sc_core integrator; do \
	  for rule in ptap_ring ntap_ring; do $(BIN)/python rules/$$rule.py build/block/$$block.gds $$block || exit 1; done; \
	done

# ---- tests
# One pytest worker per core this process may use. The count is passed because
# -n auto takes psutil's count of the machine's cores, where psutil is installed.
test: build
	$(BIN)/pytest -q -n $$($(BIN)/python -c 'import os; print(len(os.sched_getaffinity(0)))')

# ---- the extracted switches against the sizing's predictions, after signoff's prims run
switches:
	$(BIN)/python -m gonlay.sim.extracted

# ---- sign-off, the main job
signoff: build rules
	$(SIGNOFF) run signoff/prims.toml
	$(MAKE) --no-print-directory switches
	$(SIGNOFF) run signoff/integrator.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
