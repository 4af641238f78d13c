# peakrange-pa build, simulation and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := driver ps_core linearizer bias range_select
NETLISTS := $(CELLS:%=build/cells/%.spice)
TOP := top/passives.spice top/power_stage.spice top/peakrange_core.spice top/peakrange_pa.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= $(shell nproc)
RANGE ?= hi
RANGE_HI := $(if $(filter hi,$(RANGE)),1,$(if $(filter lo,$(RANGE)),0,$(error RANGE must be hi or lo)))
CORNERS := tt slow slow_cold fast fast_hot
comma := ,

.PHONY: all venv netlists model model-sweep sim corners crossings mc bracket test pytest signoff datasheet clean

all: netlists build/benches/rated.json build/layout/ps_core.gds build/extracted/ps_core_merged.spice \
	build/model/peakrange_pa_model.osdi

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

netlists: $(NETLISTS)

# xschem needs a user folder, and memory undo when several start at once
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
		-o $(CURDIR)/build/cells $<
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# behavioural model of the packaged PA, loaded by ngspice with pre_osdi
model: build/model/peakrange_pa_model.osdi

build/model/peakrange_pa_model.osdi: model/peakrange_pa_model.va
	mkdir -p build/model
	openvaf model/peakrange_pa_model.va -o build/model/peakrange_pa_model.osdi

# rated devices of the whole PA, and the .save lines that the sweep decks include
build/benches/rated.json: $(NETLISTS) $(TOP) $(VENV)/.done
	mkdir -p build/benches
	$(PYTHON) -m peakrange.devices --top 'peakrange_pa:xpa:tx,ant,vdd_pa,vdd_driver,iref,range_hi,gnd_pa,vss,gnd_ant,gnd_tx' \
		--json $@ --save build/benches/rated_save.spice $(TOP) $(NETLISTS)

# signoff sim judges every row at the range that --at sets, so this range's rows are
# judged again alone, and a row with no figure fails
SIM_BENCHES := sweep stability idle
sim: all
	signoff sim signoff/peakrange.toml $(SIM_BENCHES) --corner tt --at range_hi=$(RANGE_HI) -j 3 \
		--out build/sim_$(RANGE) || true
	$(PYTHON) -m peakrange.range_rows signoff/peakrange.toml build/sim_$(RANGE)/spec/values.csv \
		--range-hi $(RANGE_HI) $(SIM_BENCHES:%=--bench %)

CORNER_BENCHES := sweep stability idle startup
corners: all
	signoff sim signoff/peakrange.toml $(CORNER_BENCHES) --corner $(subst $(eval) ,$(comma),$(CORNERS)) \
		--at range_hi=$(RANGE_HI) -j $(SIGNOFF_JOBS) --out build/corners_$(RANGE) || true
	$(PYTHON) -m peakrange.range_rows signoff/peakrange.toml build/corners_$(RANGE)/spec/values.csv \
		--range-hi $(RANGE_HI) $(CORNER_BENCHES:%=--bench %) $(CORNERS:%=--corner %)

# block benches at the crossings of the specification's ranges, run once outside CI
crossings: netlists venv
	PDK=ihp-sg13g2 $(PYTHON) benches/blocks/crossings.py

# the sweep at the two corners whose rows are tightest, over eight mismatch samples
# Rows that miss are read in doc/mismatch.rst, and a sample without a P1dB fails here.
mc: all
	signoff sim signoff/peakrange.toml hd2 --corner tt --at range_hi=1 --samples 8 --out build/mc_hd2
	signoff sim signoff/peakrange.toml sweep --corner slow,fast_hot --at range_hi=1 --samples 8 \
		-j $(SIGNOFF_JOBS) --out build/mc_sweep || true
	test $$(cat build/mc_sweep/spec/sweep/*_sample_*/post.log | grep -c '^p1db_dbm = ') -eq 16

# The extraction sets pre_layout=0 on every MOS, which drops the model's own overlap and
# fringe capacitance. This reruns the sweep at the tightest corners with it put back,
# which counts Magic's share twice, so the two runs bracket the drawn core.
BRACKET_CORNERS := slow fast fast_hot
build/extracted/ps_core_prelayout.spice: build/extracted/ps_core_merged.spice
	sed 's/pre_layout=0/pre_layout=1/g' $< > $@
	grep -q 'pre_layout=1' $@
	! grep -q 'pre_layout=0' $@

# one run a range, each judged alone by range_rows as in make corners
bracket: all build/extracted/ps_core_prelayout.spice
	status=0; for range in 0 1; do \
		signoff sim signoff/peakrange.toml sweep -D core_extraction=ps_core_prelayout \
			--corner $(subst $(eval) ,$(comma),$(BRACKET_CORNERS)) --at range_hi=$$range -j $(SIGNOFF_JOBS) \
			--out build/bracket_$$range || true; \
		$(PYTHON) -m peakrange.range_rows signoff/peakrange.toml build/bracket_$$range/spec/values.csv \
			--range-hi $$range --bench sweep $(BRACKET_CORNERS:%=--corner %) || status=1; \
	done; exit $$status

# the model's fit at every corner and in both ranges, then its long sweeps (not run in CI)
# A fit that fails is named in the document's run line, and the sweep goes on with the rest.
MODEL_FITS := build/model_fit
model-sweep: all
	rm -rf $(MODEL_FITS)
	signoff sim signoff/peakrange.toml model_fit --corner $(subst $(eval) ,$(comma),$(CORNERS)) \
		--at range_hi=0,1 -j $(SIGNOFF_JOBS) --out $(MODEL_FITS) > $(MODEL_FITS).log 2>&1 || true
	missing=""; for corner in $(CORNERS); do for range in 0 1; do \
		ls $(MODEL_FITS)/spec/model_fit/$${corner}_range_hi_$$range*/model_params.json > /dev/null 2>&1 \
			|| missing="$$missing $${corner}/range_hi=$$range"; \
	done; done; \
	$(PYTHON) -m peakrange.model_sweep --osdi build/model/peakrange_pa_model.osdi --out doc/model_sweep.rst \
		--run "make model-sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes'), $$(date -u +%Y-%m-%d); fits that failed:$${missing:- none}" \
		$$(ls $(MODEL_FITS)/spec/model_fit/*/model_params.json)

pytest: venv build/model/peakrange_pa_model.osdi
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

# datasheet from the last whole run, made first if there is none
# signoff exits 0 on PASS and OPEN, and 1 on FAIL, which stops here.
SIGNOFF_RUN := build/signoff/peakrange
datasheet: venv
	if [ ! -f $(SIGNOFF_RUN)/report.json ]; then \
		$(MAKE) all && signoff run signoff/peakrange.toml -j $(SIGNOFF_JOBS) || exit 1; \
	fi
	$(PYTHON) -m peakrange.datasheet $(SIGNOFF_RUN) --out doc

test: pytest signoff

clean:
	rm -rf build

include layout/layout.mk
