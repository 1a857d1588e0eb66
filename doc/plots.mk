# =============================================================================
# plots.mk   Datasheet plots from the sweep and start-up benches
# =============================================================================

GNUPLOT    ?= gnuplot
PLOT_RUNS  ?= tt_027C_1v80:27 ss_n40C_1v62:-40 ss_n40C_1v62:125 \
              ff_125C_1v98:-40 ff_125C_1v98:125
PLOT_REUSE ?= 0

.PHONY: plots

# The sweep at each of PLOT_RUNS (CORNER:TEMP) and start-up at tt, one run
# after another, into build/plots and doc/plot_*.png. PLOT_REUSE=1 redraws
# from the logs kept in build/plots without simulating.
plots: packages $(if $(filter 1,$(PLOT_REUSE)),,layout)
	$(TCLSH) tools/plots.tcl -runs "$(PLOT_RUNS)" -reuse $(PLOT_REUSE) \
	    -signoff $(SIGNOFF) -gnuplot $(GNUPLOT)
