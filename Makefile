PYTHON ?= python3

.PHONY: all setup build netlists stimulus tables test signoff check macro-tt crossings clean

all: build

include mk/ctrl.mk
include mk/layout.mk
include mk/ctrl_checks.mk
include mk/ctrl_flow.mk
include mk/datasheet.mk
include mk/signoff.mk
include mk/energy_split.mk

# python packages the project imports or tests with
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib klayout

build: cosim ctrl-cells layout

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

check: build test signoff

# outside CI: each block's shortest bench at the crossings of bench/crossings.toml, one run at a time
CROSSINGS := ss_hot_low ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := margin write_hold standby_high
crossings: build
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

clean:
	rm -rf build
