PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/maltau.toml
CORE_CONFIG := signoff/maltau_core.toml
MAIN_JOBS ?= 6
CORE_JOBS ?= 2
CORNERS := tt slow_cold fast_hot
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: main venv tables blocks crossings layout test clean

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

layout: venv
	$(PY) layout/maltau_core.py
	$(PY) -m maltau.plot layout build/gds/maltau_core.gds doc/maltau_core.png

# The two configurations run side by side, with the cores split between them.
test: venv tables layout
	$(PY) -m pytest -q tests
	signoff run $(CORE_CONFIG) -j $(CORE_JOBS) > build/maltau_core.run.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j $(MAIN_JOBS); main=$$?; \
	wait $$core; drawn=$$?; \
	echo "== $(CORE_CONFIG)"; cat build/maltau_core.run.log; \
	test $$main -eq 0 && test $$drawn -eq 0
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
