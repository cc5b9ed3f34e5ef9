# gain-of-4 fully differential amplifier, SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tran tran_late ac stb_dm stb_cm hd3 noise cm2dm cin op mismatch overdrive settle psrr stress model \
  gain_step logic flow
CORNER ?= tt

# a failing command inside a pipe must fail the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all packages plot-packages build layout model logic flow build-folder test check sim signoff pair-noise hd3-ss-hot plots results clean

all: build

# the Python packages that the project imports
packages:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q -r requirements.txt

# Matplotlib for the targets that plot
plot-packages: packages
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q matplotlib

# fda_stage1 drawn from its script, the model and the logic compiled, and the configurations must read
build: layout model logic
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# fda_stage1 drawn from its script: GDS under build/gds, picture in doc/plots
layout: packages
	$(PYTHON) layout/fda_stage1.py

# the Verilog-A model, which signoff loads through [spice] osdi
model: build/model/fda_core.osdi

# written aside and renamed, so a simulation that has the old one loaded keeps it
build/model/fda_core.osdi: model/fda_core.va
	@mkdir -p build/model
	openvaf $< -o $@.new
	mv $@.new $@

# the gain control logic compiled for ngspice's d_cosim, which runs it in Icarus
logic: build/logic/fda_gain_control.vvp

build/logic/fda_gain_control.vvp: rtl/fda_gain_control.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# the logic through the kit's stock OpenROAD flow: GDS and reports under build/flow
flow: packages
	$(PYTHON) flow/run.py

test: packages
	$(PYTHON) -m pytest -q tests

# what CI runs
check: build test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# every bench at one corner: the figures of each run, and every row not met there
# signoff sim exits 1 when a row is missed or not measured and 2 when it cannot run a bench;
# only the second stops the target.
sim: build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/fda.toml $$bench --corner $(CORNER) > build/sim.log 2>&1; status=$$?; \
	  grep -v -e '^row [^,]*, met' -e '^Not a sign-off' build/sim.log; \
	  [ $$status -le 1 ] || exit $$status; \
	done

signoff: build
	signoff run signoff/fda.toml

# longer runs, results kept in doc/
pair-noise: packages | build-folder
	$(PYTHON) char/pair_noise.py > build/pair_noise.rst && mv build/pair_noise.rst doc/pair_noise.rst

hd3-ss-hot: build
	signoff sim signoff/fda.toml hd3 --corner ss_hot

# every plot, or some: make plots PLOT=gain_change
plots: plot-packages
	$(PYTHON) doc/plots.py $(PLOT)

# after make signoff
results: packages
	$(PYTHON) doc/results.py

clean:
	rm -rf build

build-folder:
	@mkdir -p build

# crossings and schematic against extraction, outside CI
# signoff sim exits 1 on a row missed or not measured, and the table is written before the target
# fails.
.PHONY: crossings compare

crossings: packages | build-folder
	@benches=$$($(PYTHON) doc/values.py corner-benches signoff/fda.toml) || exit 1; \
	corners=$$($(PYTHON) doc/values.py corners char/crossings.toml) || exit 1; \
	jobs=$$(nproc); \
	echo "signoff sim char/crossings.toml $$benches at the crossings, mismatch rows left out (--samples 0)"; \
	status=0; \
	signoff sim char/crossings.toml $$benches --corner $$corners --samples 0 -j $$jobs --out build/crossings || status=1; \
	$(PYTHON) doc/crossings.py || exit 1; \
	exit $$status

compare: packages | build-folder
	@benches=$$($(PYTHON) doc/values.py corner-benches signoff/fda.toml) || exit 1; \
	jobs=$$(nproc); \
	status=0; \
	signoff sim signoff/fda.toml $$benches --schematic -j $$jobs --out build/compare/schematic || status=1; \
	signoff sim signoff/fda.toml $$benches -j $$jobs --out build/compare/extracted || status=1; \
	$(PYTHON) doc/compare.py || exit 1; \
	exit $$status

# after make signoff: fitted parameters and the model against the transistors, and the
# electrical characteristics with the README's results table
.PHONY: model-table characteristics
model-table: packages
	$(PYTHON) doc/model.py

characteristics: packages
	$(PYTHON) doc/characteristics.py

# long runs on the model, outside CI: doc/long_runs.rst and doc/plots/hd3_amplitude.png
.PHONY: model-spectra model-hd3 model-hd2-mismatch long-runs

model-spectra: packages model
	$(PYTHON) char/model_long.py spectra -j $$(nproc)

model-hd3: plot-packages model
	$(PYTHON) char/model_long.py hd3 -j $$(nproc)

model-hd2-mismatch: packages model
	$(PYTHON) char/model_long.py mismatch -j $$(nproc)

long-runs: plot-packages model
	$(PYTHON) char/model_long.py all -j $$(nproc)

# load range, output range, settling and supply rejection, outside CI: doc/load_range.rst,
# doc/output_range.rst, doc/settling.rst and doc/supply_rejection.rst
# Rows missed past the specified load or swing are what the sweeps are for, so signoff's status 1
# is left to the generator, which fails on any figure missing from the run. A stale run folder is
# removed first, because signoff leaves it in place when the configuration cannot be read.
.PHONY: load-range output-range settle-psrr
LOADS := 1p,2p,3p,3.5p,4p,5p
SWINGS := 0.8,1.0,1.2,1.4,1.6,2.0
JOBS ?= $(shell nproc)

load-range: | build-folder
	@corners=$$($(PYTHON) doc/values.py corners signoff/fda.limits.toml) || exit 1; \
	rm -rf build/load_range; \
	signoff sim signoff/fda.toml ac stb_dm --at cload=$(LOADS) --corner $$corners -j $(JOBS) --out build/load_range; \
	status=$$?; [ $$status -le 1 ] || exit $$status; \
	$(PYTHON) doc/load_range.py

output-range: | build-folder
	@corners=$$($(PYTHON) doc/values.py corners signoff/fda.limits.toml) || exit 1; \
	rm -rf build/output_range; \
	signoff sim signoff/fda.toml hd3 --at swing=$(SWINGS) --corner $$corners -j $(JOBS) --out build/output_range; \
	status=$$?; [ $$status -le 1 ] || exit $$status; \
	$(PYTHON) doc/output_range.py

# the settle and psrr rows must hold, so a missed row fails the target once the table is written
settle-psrr: | build-folder
	@corners=$$($(PYTHON) doc/values.py corners signoff/fda.limits.toml) || exit 1; \
	rm -rf build/settle_psrr build/psrr_corners; \
	status=0; \
	signoff sim signoff/fda.toml settle psrr -j $(JOBS) --out build/settle_psrr || status=1; \
	signoff sim signoff/fda.toml psrr --samples 0 --corner $$corners -j $(JOBS) --out build/psrr_corners || status=1; \
	$(PYTHON) doc/settle_psrr.py || exit 1; \
	exit $$status
