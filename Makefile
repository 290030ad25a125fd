PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/maltau.toml
CORE_CONFIG := signoff/maltau_core.toml
CORES := $(shell nproc)
MAIN_JOBS ?= $(shell test $(CORES) -gt 2 && echo $$(($(CORES) - 1)) || echo $(CORES))
CORE_JOBS ?= 1
SWEEPS := benches/sweeps/sweeps.toml
SWEEP_JOBS ?= 6
CORNERS := tt slow_cold fast_hot
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: main venv tables blocks crossings leak layout model plots sweep-tau sweep-overload sweep-startup test clean

# typical spike trains through the whole circuit, with a plot of isyn against the equation
main: venv layout
	signoff sim $(CONFIG) train_tt --corner tt
	$(PY) -m maltau.plot train build/signoff/maltau.sim.train_tt/spec/train_tt/tt doc/train_tt.png

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q -e .
	touch $@

venv: $(VENV)/.installed

tables: venv
	$(PY) -m maltau.tables

blocks: venv
	@for deck in $(BLOCK_DECKS); do for corner in $(CORNERS); do \
		echo "== $$deck $$corner"; \
		$(PY) -m maltau.kit $$deck --corner $$corner || exit 1; \
	done; done

# shortest testbench of each block at the crossings of the ranges, outside CI
crossings: venv
	$(PY) -m maltau.crossings

# rest shift of vint against DC current into syn, with a column of off synapses at fast_hot, outside CI
leak: venv
	$(PY) -m maltau.kit benches/blocks/syn_leak.sp --corner fast_hot --work build/blocks/syn_leak/fast_hot
	$(PY) -m maltau.leak build/blocks/syn_leak/fast_hot

model: build/model/maltau.osdi

build/model/maltau.osdi: model/maltau.va
	mkdir -p build/model
	openvaf $< -o $@

layout: venv
	$(PY) layout/maltau_core.py
	$(PY) -m maltau.plot layout build/gds/maltau_core.gds doc/maltau_core.png

# The two configurations run side by side, with the cores split between them.
test: venv tables layout model
	$(PY) -m pytest -q tests
	signoff run $(CORE_CONFIG) -j $(CORE_JOBS) > build/maltau_core.run.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j $(MAIN_JOBS); main=$$?; \
	wait $$core; drawn=$$?; \
	echo "== $(CORE_CONFIG)"; cat build/maltau_core.run.log; \
	test $$main -eq 0 && test $$drawn -eq 0
	@echo "== signoff/pending"
	@cat signoff/pending

# datasheet plots from the bench records of a sign-off run
RUN ?= build/signoff/maltau/spec
plots: venv
	$(PY) -m maltau.plot decays $(RUN)/tau/tt doc/decays.png
	$(PY) -m maltau.plot sum $(RUN)/sum/tt_temp_0_vdd_1.62 doc/sum.png
	$(PY) -m maltau.plot offsets $(RUN)/offset doc/offsets.png

# Long sweeps, outside CI. Each writes its records under build/sweeps and fails if any run fails.
# tau at every code at 12.5, 25, 50 and 100 MHz on the model, with the tau bench's transistor points beside it
sweep-tau: venv model
	signoff sim $(SWEEPS) tau sweep_tau --corner tt,slow_cold,fast_hot -j $(SWEEP_JOBS) --out build/sweeps/tau
	$(PY) -m maltau.model table build/sweeps/tau/spec/sweep_tau build/sweeps/tau/spec build/sweeps/tau/tau.csv
	$(PY) -m maltau.plot tau_clock build/sweeps/tau/tau.csv doc/tau_clock.png

# eight maximum-weight events past the swing and the recovery, on transistors
sweep-overload: venv
	signoff sim $(SWEEPS) overload --corner tt,slow_cold -j 2 --out build/sweeps/overload

# start-up at code 1, where the power-up excursion leaks away with the longest tau
sweep-startup: venv
	signoff sim $(SWEEPS) startup_code1 --corner tt,slow_cold,fast_hot -j 3 --out build/sweeps/startup

clean:
	rm -rf build
