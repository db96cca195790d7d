CTRL_RTL := rtl/levwake_ctrl.sv
CTRL_COSIM_TOP := rtl/levwake_ctrl_cosim.v
CTRL_COSIM_DIR := build/cosim
CTRL_COSIM_LIB := $(CTRL_COSIM_DIR)/levwake_ctrl_cosim.so
CTRL_CELLS_DIR := build/ctrl
CTRL_CELLS := $(CTRL_CELLS_DIR)/levwake_ctrl_cells.spice
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: cosim ctrl-cells

cosim: $(CTRL_COSIM_LIB)

ctrl-cells: $(CTRL_CELLS)

# vlnggen stops where an inputs.h exists, and exits 0 on a failed build
$(CTRL_COSIM_LIB): $(CTRL_COSIM_TOP) $(CTRL_RTL) mk/ctrl.mk
	rm -rf $(CTRL_COSIM_DIR)/work $@
	mkdir -p $(CTRL_COSIM_DIR)/work
	cd $(CTRL_COSIM_DIR)/work && ngspice vlnggen $(abspath $(CTRL_COSIM_TOP)) $(abspath $(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(CTRL_COSIM_DIR)/work/levwake_ctrl_cosim.so || { cat $(CTRL_COSIM_DIR)/work/vlnggen.log; exit 1; }
	cp $(CTRL_COSIM_DIR)/work/levwake_ctrl_cosim.so $@

$(CTRL_CELLS): $(CTRL_RTL) scripts/ctrl_synth.tcl scripts/ctrl_cells.py mk/ctrl.mk
	test -n "$(PDK_ROOT)"
	mkdir -p $(CTRL_CELLS_DIR)
	TMPDIR=/tmp yosys -q -l $(CTRL_CELLS_DIR)/synth.log -c scripts/ctrl_synth.tcl
	python3 scripts/ctrl_cells.py $(CTRL_CELLS_DIR)/levwake_ctrl_mapped.json $(CTRL_KIT_SPICE) $@
