CTRL_BENCH := bench/ctrl/levwake_ctrl_tb.sv
CTRL_RESET_BENCH := bench/ctrl/levwake_ctrl_reset_tb.sv
IVERILOG ?= iverilog
VVP ?= vvp

# signoff runs each bench in a folder of its own
CTRL_CHECKS_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/ctrl_checks)

.PHONY: ctrl-bench ctrl-reset

# the bench goes first so that its timescale covers the RTL, which has none.
# A run that ends without exactly one figure line fails
define ctrl_simulate
	mkdir -p $(CTRL_CHECKS_DIR)
	$(IVERILOG) -g2012 -o $(CTRL_CHECKS_DIR)/$(1).vvp $(2) $(CTRL_RTL)
	$(VVP) -N $(CTRL_CHECKS_DIR)/$(1).vvp > $(CTRL_CHECKS_DIR)/$(1).log 2>&1 \
		|| { cat $(CTRL_CHECKS_DIR)/$(1).log; exit 1; }
	cat $(CTRL_CHECKS_DIR)/$(1).log
	test "$$(grep -c '^$(3) = [0-9][0-9]*$$' $(CTRL_CHECKS_DIR)/$(1).log)" = 1
endef

ctrl-bench:
	$(call ctrl_simulate,levwake_ctrl_tb,$(CTRL_BENCH),failures)

ctrl-reset:
	$(call ctrl_simulate,levwake_ctrl_reset_tb,$(CTRL_RESET_BENCH),unknown_bits)
