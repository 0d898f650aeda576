# tuned-tally: `make` builds the venvs and the library with sign-off and
# datasheets and writes the committed views (library/, reports/); `make test`
# builds the same into build/ and runs the tests, which compare the committed
# views with the regenerated ones.  Parallel per cell: make -j$(nproc).  Cells
# are cached by input hash.  `make release VERSION=V` cuts a release folder
# (refused while the list of unmet figures holds a row: unmet.yaml and the
# entries of catalogue.yaml not built).
SHELL := /bin/bash
# Python 3.11 (the package) and 3.12 (klayout-pex), found without $HOME
ifndef PY311
PY311 := $(shell tools/find-python 3.11)
endif
ifndef PY312
PY312 := $(shell tools/find-python 3.12)
endif
VENV := .venv
KPEX := .venv-kpex
TT := $(VENV)/bin/tuned-tally
BUILD := build/lib
CELLS := $(basename $(notdir $(wildcard cells/*.yaml)))
# the longest characterizations first (flip-flops ~3 min, 3-input cells and
# latches ~1.5 min a cell on one core) so that no long one starts last
HEAVY := $(filter mcml_cbit_% mcml_dff_% mcml_maj3_% mcml_xor3_% mcml_dlat_% mcml_c2m mcml_m2c,$(CELLS))
BUILD_ORDER := $(HEAVY) $(filter-out $(HEAVY),$(CELLS))
NPROC := $(shell nproc)
# column counters (counters/*.yaml), built from the library's cells into
# build/counters; the ones named here are extracted whole (kpex) and simulated
# at tt/ss with their damaged copies (~8 min a 4-bit column on one core), the
# others laid out and signed off (catalogue.yaml lists their simulation)
COUNTERS := $(basename $(notdir $(wildcard counters/*.yaml)))
CBUILD := build/counters
SIMULATED_COUNTERS := mcml_ripple4_x1
COLUMN_CELLS := mcml_cbit_x1 mcml_tap mcml_fill8

.PHONY: all venv lib counters publish test release check-tools quick clean FORCE
all: publish

# every outside tool the build and the tests call, before anything runs
check-tools:
	@tools/check-tools

venv: $(VENV)/.done $(KPEX)/.done

# every package pinned at what it resolved to (requirements/*.txt)
$(VENV)/.done: pyproject.toml requirements/venv.txt | check-tools
	@test -n "$(PY311)" || { echo "Makefile: PY311: no Python 3.11 found" >&2; exit 2; }
	test -x $(VENV)/bin/python || $(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q -c requirements/venv.txt -e .
	touch $@

# klayout-pex needs Python 3.12; uv installs it in seconds where pip takes minutes
UV_VERSION := 0.13.15
$(KPEX)/.done: requirements/kpex.txt | check-tools
	@test -n "$(PY312)" || { echo "Makefile: PY312: no Python 3.12 found (klayout-pex needs it)" >&2; exit 2; }
	test -x $(KPEX)/bin/python || $(PY312) -m venv $(KPEX)
	$(KPEX)/bin/pip install -q uv==$(UV_VERSION)
	$(KPEX)/bin/uv pip install -q -p $(KPEX)/bin/python -r requirements/kpex.txt
	touch $@

# views + extraction + characterization (cached inside by input hash)
$(BUILD)/%/.views: cells/%.yaml FORCE | venv
	$(TT) cell $< --out $(BUILD)/$* > /dev/null
	@touch -r $(BUILD)/$*/$*.hash $@

# kit DRC (no density) of every cell in ONE run of the kit deck (its
# start-up, ~20 s, was most of a per-cell run), each marker charged to its cell
$(BUILD)/drc.json: $(BUILD_ORDER:%=$(BUILD)/%/.views)
	$(TT) drc --lib $(BUILD) --out $@ $(CELLS)

# per cell: the batch's DRC verdict + kit LVS (deep) on every run's GDS
$(BUILD)/%/signoff.txt: $(BUILD)/%/.views $(BUILD)/drc.json
	$(TT) verify --gds $(BUILD)/$*/$*.gds --cdl $(BUILD)/$*/$*.cdl --cell $* \
	  --drc-json $(BUILD)/drc.json \
	  --run-dir $(BUILD)/$*/verify > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# a device-less cell the kit LVS purges: DRC from the batch, kit LVS in rows
# of buffers (tuned_tally/verify/support.py)
IN_ROW := mcml_fill1
$(IN_ROW:%=$(BUILD)/%/signoff.txt): $(BUILD)/%/signoff.txt: $(BUILD)/%/.views $(BUILD)/mcml_buf_x1/.views $(BUILD)/drc.json
	$(VENV)/bin/python -m tuned_tally.verify.support --gds $(BUILD)/$*/$*.gds \
	  --cdl $(BUILD)/$*/$*.cdl --cell $* --neighbour $(BUILD)/mcml_buf_x1 \
	  --drc-json $(BUILD)/drc.json \
	  --run-dir $(BUILD)/$*/verify > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# no built cell equals a kit cell (KLayout XOR of Activ, GatPoly, Metal1
# against every sg13g2_stdcell cell in every orientation)
$(BUILD)/kit_xor.md: $(BUILD_ORDER:%=$(BUILD)/%/.views)
	$(VENV)/bin/python -m tuned_tally.verify.kit_xor --lib $(BUILD) --out $(BUILD)/kit_xor.json \
	  --report $@ $(CELLS)

# every row cell against every row cell and two kit cells, arranged as the
# kit's abutment QA arranges its own library, in the kit DRC (no density);
# each marker charged to its pair (tuned_tally/verify/abutment.py)
ABUT_KIT := sg13g2_inv_1 sg13g2_dfrbp_1
$(BUILD)/abutment.md: $(BUILD_ORDER:%=$(BUILD)/%/.views)
	$(VENV)/bin/python -m tuned_tally.verify.abutment --lib $(BUILD) --out $(BUILD)/abutment \
	  --report $@ $(ABUT_KIT:%=--kit %) $(CELLS)

lib: $(BUILD_ORDER:%=$(BUILD)/%/signoff.txt) $(BUILD)/kit_xor.md $(BUILD)/abutment.md

# a column needs its cells' layouts only: they are drawn again (--no-char, the
# same GDS) so that the column's extraction runs beside the library's
# characterization instead of after it; the cells' own sign-off is the library's
$(CBUILD)/lib/%/.layout: cells/%.yaml FORCE | venv
	$(TT) cell $< --out $(CBUILD)/lib/$* --no-char > /dev/null
	@touch $@

$(CBUILD)/%/.done: counters/%.yaml FORCE $(COLUMN_CELLS:%=$(CBUILD)/lib/%/.layout) | venv
	$(TT) counter $< --out $(CBUILD)/$* --lib $(CBUILD)/lib \
	  $(if $(filter $*,$(SIMULATED_COUNTERS)),,--no-char) > /dev/null
	@touch $@

# the 4-bit column beside a counter of kit cells under three supplies
# (reports/counter-vs-kit.md; cached by the extracted netlist and the benches)
COMPARE := $(CBUILD)/compare
COLUMN_PEX := $(CBUILD)/mcml_ripple4_x1/work/column/pex/mcml_ripple4_x1_pex.spice
$(COMPARE)/.done: $(CBUILD)/mcml_ripple4_x1/.done FORCE | venv
	$(VENV)/bin/python -m tuned_tally.counter.supply $(COLUMN_PEX) mcml_ripple4_x1 $(COMPARE) > /dev/null
	@touch $@

counters: $(COUNTERS:%=$(CBUILD)/%/.done) $(COMPARE)/.done

# the committed views (library/, reports/) from this build
publish: lib counters
	$(VENV)/bin/python -m tuned_tally.release publish $(BUILD) $(CELLS) $(COUNTERS)

release: lib counters
	@test -n "$(VERSION)" || { echo "Makefile: VERSION: not set (make release VERSION=0.1.0)" >&2; exit 2; }
	$(VENV)/bin/python -m tuned_tally.release cut $(VERSION) $(BUILD) build/release $(CELLS) $(COUNTERS)

# your own loop only (layout + kit DRC/LVS, no extraction/characterization);
# CI and `make` always run the full flow
quick: venv
	@set -e; for c in $(CELLS); do \
	  $(TT) cell cells/$$c.yaml --out build/quick/$$c --no-char > /dev/null; \
	  if [[ " $(IN_ROW) " == *" $$c "* ]]; then \
	  $(VENV)/bin/python -m tuned_tally.verify.support --gds build/quick/$$c/$$c.gds \
	    --cdl build/quick/$$c/$$c.cdl --cell $$c --neighbour build/quick/mcml_buf_x1 \
	    --run-dir build/quick/$$c/verify | tail -2 | head -1 | sed "s/^/$$c: /"; else \
	  $(TT) verify --gds build/quick/$$c/$$c.gds --cdl build/quick/$$c/$$c.cdl --cell $$c \
	    --run-dir build/quick/$$c/verify | tail -1 | sed "s/^/$$c: /"; fi; done

test: lib counters
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
FORCE:
.SECONDARY:
