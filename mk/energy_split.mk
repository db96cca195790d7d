# Read energy of each block group at tt, outside CI: one supply source for each group
ENERGY_SPLIT_DIR := build/energy_split

.PHONY: energy-split energy-split-netlists

energy-split-netlists:
	$(PYTHON) scripts/gen_energy_split.py --out $(ENERGY_SPLIT_DIR)

energy-split: memory-check build energy-split-netlists
	signoff sim bench/energy_split.toml energy_split --corner tt
