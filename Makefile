# =============================================================================
# Makefile   Build, simulate and test the irivco macro
# =============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/irivco.toml
TCLSH   ?= tclsh
CORNER  ?= tt_027C_1v80

# benches of the typical whole-circuit run
TYPICAL := testmode bands power startup

.PHONY: all rtl typical crossings check signoff clean

all: typical

include rtl/freq_counter.mk
include layout/layout.mk

# =============================================================================
# Logic for co-simulation
# =============================================================================

rtl: rtl-cosim

# =============================================================================
# Simulation
# =============================================================================

typical: rtl
	@for bench in $(TYPICAL); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# each block's bench at the crossings of process, passives and supply,
# outside CI, three simulations at once
crossings: rtl layout
	$(TCLSH) tools/crossings.tcl -signoff $(SIGNOFF)

# =============================================================================
# Tests
# =============================================================================

check:
	$(TCLSH) tests/all.tcl

clean: rtl-clean
	rm -rf build
