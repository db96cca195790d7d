PYTHON ?= python3

.PHONY: all build netlists stimulus tables test signoff check macro-tt clean

all: build

include mk/ctrl.mk

build: cosim ctrl-cells

netlists:
	$(PYTHON) scripts/gen_netlists.py

stimulus:
	$(PYTHON) -m levwake.stimulus

tables:
	$(PYTHON) scripts/table_read_stack.py
	$(PYTHON) scripts/table_trip.py
	$(PYTHON) scripts/table_delay_line.py

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/levwake.toml

check: build test signoff

macro-tt: build
	signoff sim signoff/levwake.toml macro --corner tt

clean:
	rm -rf build
