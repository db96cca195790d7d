# Datasheet figures and plots from whole sign-off runs, made by hand because a whole run is too long for CI:
#   make datasheet-figures RUNS="build/signoff/levwake"
DATASHEET_DIR := doc/datasheet
DATASHEET_CSV := $(DATASHEET_DIR)/figures.csv

.PHONY: datasheet-figures

datasheet-figures:
	@test -n "$(RUNS)" || { echo "datasheet-figures: give the run folders in RUNS" >&2; exit 1; }
	$(PYTHON) scripts/collect_figures.py -o $(DATASHEET_CSV) $(RUNS)
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET_CSV) $(DATASHEET_DIR)
