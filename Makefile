# watdsm: the modulator's benches and checks
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
BENCH ?= dcmean

.PHONY: main bench mismatch power-schematic test check ci rtl layout picture setup clean crossings trim-sweep \
  spectrum sndr-levels long-runs model-corners dc-transfer flow

# the whole modulator at typical: three dc means and the power
main: setup rtl
	signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0

# one bench at one corner, e.g. make bench BENCH=settle CORNER=ss_cold
bench: setup rtl
	signoff sim signoff/watdsm.toml $(BENCH) --corner $(CORNER) --samples 0

# the six mismatch samples of dcmean at typical
mismatch: setup rtl
	signoff sim signoff/watdsm.toml dcmean --corner tt --at dc_fs=0.0

# the three dc means and the power at tt with every block on its schematic, the drawn int1 too
power-schematic: setup rtl
	signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0 --schematic

test: setup
	$(PY) -m pytest -q tests

# what ci runs: tests, then sign-off whole, then the open items
check: test rtl layout
	@start=$$(date +%s); status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# the specification's crossings, once and outside ci, three runs at a time
CROSSINGS ?= ss_cold_hv ff_hot_lv ss_hot_lv ff_cold_hv ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES ?= gain settle stab1 stab2 startup trim clkgen comparator ctrl
DCMEAN_CROSSINGS ?= ss_hot_lv ss_cold_hv
R5_CROSSINGS ?= ss_cold_input_cm_high ss_cold_input_cm_low ss_cold_vrefp_low
CROSSING_RUNS ?= $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(b):$(c))) \
  $(foreach c,$(DCMEAN_CROSSINGS) $(R5_CROSSINGS),dcmean:$(c):0.0 dcmean:$(c):0.5)

crossings: setup rtl
	python3 crossings/run.py --jobs 3 $(CROSSING_RUNS)

# every trim code at each corner's process, 27 C and 1.2 V, gathered into doc/trim_sweep.csv and .png
trim-sweep: setup layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/watdsm.toml trimsweep --corner $$corner --samples 0 --out build/signoff/trimsweep_$$corner || exit 1; \
	done
	$(PY) doc/trim_sweep.py

ci:
	bash .ci/run

# the model's long runs, for built-in sets (ideal, budget) or files of param_ lines
PARAMS ?= ideal budget

spectrum: setup
	$(PY) -m watdsm.longrun spectrum $(PARAMS)

sndr-levels: setup
	$(PY) -m watdsm.longrun levels $(PARAMS)

# the dc transfer on transistors at tt, nine inputs five at a time, gathered into doc/dc_transfer.csv and .png
DC_INPUTS ?= -0.8,-0.6,-0.4,-0.2,0.0,0.2,0.4,0.6,0.8

dc-transfer: setup rtl layout
	-signoff sim signoff/watdsm.toml dcmean -j 5 --corner tt --samples 0 --at dc_fs=$(DC_INPUTS) --out build/signoff/dc_transfer
	$(PY) doc/dc_transfer.py

# the model bench at each corner, then both long runs on the ideal loop and the three corners' parameters
MODEL_CORNERS := tt ss_cold ff_hot

model-corners: setup rtl layout
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/watdsm.toml model --corner $$corner --samples 0 --out build/signoff/model_$$corner || exit 1; \
	  grep '^param_' build/signoff/model_$$corner/spec/model/$$corner/command.log > build/model/$$corner.txt || exit 1; \
	done
	$(PY) -m watdsm.longrun all ideal $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).txt) \
	  --command 'make model-corners'

# both, and the record doc/model_long_runs.txt
long-runs: setup
	$(PY) -m watdsm.longrun all $(PARAMS) --command 'make long-runs PARAMS="$(PARAMS)"'

# dsm_ctrl through the kit's stock flow: slack at both corners, route violations
flow: setup
	signoff sim signoff/watdsm.toml flow

rtl: build/rtl/dsm_ctrl.vvp

# the first integrator's layout, drawn from the kit's pcells
layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py circuits/int1_net.sp circuits/inv.sp
	$(PYTHON_EXE) layout/int1.py

# the committed picture of that layout
picture: doc/int1_layout.png

doc/int1_layout.png: build/gds/int1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py

build/rtl/dsm_ctrl.vvp: rtl/dsm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s dsm_ctrl -o $@ $<

setup: $(VENV)/ok

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

clean:
	rm -rf build
