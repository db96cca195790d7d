# Jobs of the sign-off runs from the memory available. A whole-macro run holds up to 3.8 GB from its
# first step and a slice run 1.3 GB, and an out-of-memory kill fails the run, so signoff/levwake.toml
# takes one job for every 4 GB available (one to five, and no more than the cores), and
# signoff/colpair.toml runs beside it with one job for every 1.5 GB and core left (at most two).
# With nothing left, the column pair runs first on the same jobs.
MACRO_RUN_KB := 4194304
SLICE_RUN_KB := 1572864
MAX_MACRO_JOBS := 5
MAX_SLICE_JOBS := 2
COLPAIR_LOG := build/colpair_signoff.log

define memory_available_kb
awk '/^MemAvailable:/ { print $$2; found = 1 } END { exit !found }' /proc/meminfo
endef

.PHONY: memory-check signoff-plan

# an out-of-memory kill shows only as "ngspice: exit code -9", so say so before starting
memory-check:
	@available=$$($(memory_available_kb)) || { echo "memory-check: no MemAvailable in /proc/meminfo" >&2; exit 1; }; \
	if [ $$available -lt $(MACRO_RUN_KB) ]; then \
		awk -v kb=$$available -v need=$(MACRO_RUN_KB) 'BEGIN { printf "not enough memory: a whole-macro run needs %.1f GB and %.1f GB is available; wait for other simulations to end\n", need / 1048576, kb / 1048576 }' >&2; \
		exit 1; \
	fi; \
	awk -v kb=$$available 'BEGIN { printf "memory: %.1f GB available\n", kb / 1048576 }'

signoff-plan: memory-check
	@available=$$($(memory_available_kb)) || exit 1; \
	jobs=$$(( available / $(MACRO_RUN_KB) )); cores=$$(nproc); \
	[ $$jobs -le $(MAX_MACRO_JOBS) ] || jobs=$(MAX_MACRO_JOBS); \
	[ $$jobs -le $$cores ] || jobs=$$cores; \
	[ $$jobs -ge 1 ] || jobs=1; \
	beside=$$(( (available - jobs * $(MACRO_RUN_KB)) / $(SLICE_RUN_KB) )); \
	[ $$beside -le $(MAX_SLICE_JOBS) ] || beside=$(MAX_SLICE_JOBS); \
	[ $$beside -le $$(( cores - jobs )) ] || beside=$$(( cores - jobs )); \
	[ $$beside -ge 0 ] || beside=0; \
	echo "$$available $$jobs $$beside"

signoff: build
	@plan=$$($(MAKE) -s --no-print-directory signoff-plan) || exit 1; \
	set -- $$(echo "$$plan" | tail -n 1); [ $$# = 3 ] || { echo "signoff: no job plan" >&2; exit 1; }; \
	available=$$1; jobs=$$2; beside=$$3; \
	gb() { awk -v kb=$$1 'BEGIN { printf "%.1f", kb / 1048576 }'; }; \
	if [ $$beside -ge 1 ]; then \
		echo "signoff: $$(gb $$available) GB available: signoff/levwake.toml at -j $$jobs, signoff/colpair.toml beside it at -j $$beside (log in $(COLPAIR_LOG))"; \
		mkdir -p build; \
		signoff run -j $$beside signoff/colpair.toml > $(COLPAIR_LOG) 2>&1 & colpair=$$!; \
		levwake_status=0; signoff run -j $$jobs signoff/levwake.toml || levwake_status=$$?; \
		colpair_status=0; wait $$colpair || colpair_status=$$?; \
		echo "signoff/colpair.toml:"; cat $(COLPAIR_LOG); \
		[ $$colpair_status = 0 ] && [ $$levwake_status = 0 ]; \
	else \
		echo "signoff: $$(gb $$available) GB available: signoff/colpair.toml first, then signoff/levwake.toml, both at -j $$jobs"; \
		signoff run -j $$jobs signoff/colpair.toml && signoff run -j $$jobs signoff/levwake.toml; \
	fi

macro-tt: memory-check build
	signoff sim signoff/levwake.toml macro --corner tt
