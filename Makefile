# =============================================================================
# Makefile   Build, simulate and test the irivco macro
# =============================================================================

SIGNOFF     ?= signoff
SIGNOFF_OUT ?= build/signoff
CONFIG      := signoff/irivco.toml
TCLSH       ?= tclsh
CORNER      ?= tt_027C_1v80

# benches of the typical whole-circuit run
TYPICAL := testmode bands power startup

.PHONY: all packages setup rtl typical crossings logic check signoff datasheet clean

all: typical

include rtl/freq_counter.mk
include layout/layout.mk
include flow/flow.mk
include doc/plots.mk

# =============================================================================
# Debian packages
# =============================================================================

# The project's own scripts need these; the EDA tools and the PDK are part of
# the machine and are only checked by .ci/run.
packages:
	@need=""; \
	command -v tclsh >/dev/null || need="$$need tcl"; \
	echo 'package require tcltest; package require json' | tclsh >/dev/null 2>&1 || need="$$need tcllib tcl"; \
	command -v patch >/dev/null || need="$$need patch"; \
	command -v setarch >/dev/null || need="$$need util-linux"; \
	command -v gnuplot >/dev/null || need="$$need gnuplot-nox"; \
	if [ -n "$$need" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$need; \
	fi

setup: packages rtl layout

# =============================================================================
# Logic for co-simulation
# =============================================================================

rtl: rtl-cosim

# =============================================================================
# Simulation
# =============================================================================

typical: packages rtl layout
	@for bench in $(TYPICAL); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff: packages rtl layout
	$(SIGNOFF) run $(CONFIG)

# each block's bench at the crossings of process, passives and supply,
# outside CI, three simulations at once; CROSSING_BENCHES="bands amplitude"
# runs only those
CROSSING_BENCHES ?=

crossings: packages rtl layout
	$(TCLSH) tools/crossings.tcl -signoff $(SIGNOFF) \
	    $(if $(CROSSING_BENCHES),-benches "$(CROSSING_BENCHES)")

# =============================================================================
# Counter benches in Icarus
# =============================================================================

logic: packages
	$(TCLSH) tools/logic_bench.tcl

# =============================================================================
# Tests
# =============================================================================

check: packages
	$(TCLSH) tests/all.tcl

clean: rtl-clean
	rm -rf build

# =============================================================================
# Datasheet tables
# =============================================================================

# From the last sign-off runs in build/signoff and the sweeps of make plots;
# RUN and SWEEP_RUN name the runs in the tables, e.g. RUN="CI run of commit
# abc1234".
RUN       ?= the sign-off runs in build/signoff
SWEEP_RUN ?= the sweep runs of make plots

datasheet:
	$(TCLSH) tools/datasheet.tcl -run "$(RUN)" \
	    -limits "signoff/irivco.limits.toml signoff/irivco.toml signoff/irivco_core.limits.toml \
	             signoff/vco_bias.toml signoff/vco_varbias.toml signoff/vco_buffer.toml \
	             signoff/irivco_peakdet.limits.toml signoff/peak_detector.toml \
	             signoff/irivco_prescaler.limits.toml" \
	    -values "$(foreach config,irivco irivco_core vco_bias vco_varbias vco_buffer peak_detector prescaler,$(SIGNOFF_OUT)/$(config)/spec/values.csv)" \
	    -sweeps "$(wildcard build/plots/sweep_*.post.log)" -sweep-run "$(SWEEP_RUN)" \
	    -out doc/datasheet_results.rst -kvco doc/datasheet_kvco.rst -readme README.md
