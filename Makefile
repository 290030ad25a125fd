PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/maltau.toml
CORNERS := tt slow_cold fast_hot
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: main venv tables blocks test clean

# typical spike trains through the whole circuit, with a plot of isyn against the equation
main: venv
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

test: venv tables
	$(PY) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
