PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all tables test blocks clean

all: tables

tables:
	$(PYTHON) -m maltau.tables

test:
	bash .ci/run

clean:
	rm -rf build
