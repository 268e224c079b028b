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

.PHONY: all venv build rules test signoff clean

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

MOS_CELLS := pair mirror mirror_p

build: build/cap_cc.gds build/ota_fc.spice build/size/tgate.spice build/size/tgate_vg.spice $(MOS_CELLS:%=build/%.gds)

build/cap_cc.gds: $(SOURCES) gonlay/tech/sg13g2.yaml
	$(GONLAY) prim capcc --ratio 1:1 --dummy-ring -o build/cap_cc

# the sized OTA schematic, which signoff holds to the OTA's rows until it is drawn
# and the sized switches, which it holds to theirs
SIZE_BENCHES := ota_ac ota_mc ota_loop tgate_ron tgate_inj tgate_leak int_zero

build/ota_fc.spice: $(SOURCES) $(SIZE_BENCHES:%=benches/%.sp) signoff/integrator.limits.toml signoff/prims.limits.toml
	$(GONLAY) size integrator --cs 1p --ci 1p --fc 50k --eps 1e-3 --itot 3u

build/size/tgate.spice build/size/tgate_vg.spice: build/ota_fc.spice

build/pair.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim pair --interdigitate ABBA --guard ptap -o build/pair

# the OTA's tail mirror from ibias, and its folding sources on one reference
build/mirror.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim mirror --ratio 1:2 --cascode --dummies 1 -o build/mirror

build/mirror_p.gds: $(SOURCES) gonlay/tech/sg13g2.yaml build/ota_fc.spice
	$(GONLAY) prim mirror --type pmos --cascode --dummies 1 -o build/mirror_p

# ---- guard-ring rules on every MOS cell
rules: $(MOS_CELLS:%=build/%.gds)
	@for cell in $(MOS_CELLS); do \
	  for rule in ptap_ring ntap_ring; do $(BIN)/python rules/$$rule.py build/$$cell.gds $$cell || exit 1; done; \
	done

# ---- tests
test: build
	$(BIN)/pytest -q

# ---- sign-off, the main job
signoff: build rules
	$(SIGNOFF) run signoff/prims.toml
	$(SIGNOFF) run signoff/integrator.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
