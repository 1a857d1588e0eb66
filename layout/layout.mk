# =============================================================================
# layout.mk   Block layouts, the core's extraction and folded view
# =============================================================================

MAGIC       ?= magic
KLAYOUT     ?= klayout
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG := signoff/irivco_core.toml
CORE_GDS    := build/layout/vco_core.gds
CORE_FOLDED := build/extracted/vco_core_folded.spice

.PHONY: layout layout-image

layout: $(CORE_GDS) $(CORE_FOLDED)

# Magic reports a script error and still exits 0, so the GDS is removed
# first and must exist afterwards.
$(CORE_GDS): layout/vco_core.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl \
	    < /dev/null > build/layout/vco_core.log 2>&1
	@tail -1 build/layout/vco_core.log
	test -s $@

# The other blocks, each from its own script; their extracted views are the
# ones that signoff writes.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	    < /dev/null > build/layout/$*.log 2>&1
	@tail -1 build/layout/$*.log
	test -s $@

# signoff extract writes Magic's own netlist only while the configuration
# names no extracted view, hence the empty folded.
$(CORE_FOLDED): $(CORE_GDS) tools/fold_fingers.tcl $(CORE_CONFIG) spice/vco_core.sp
	rm -f $@ build/extracted/vco_core.spice
	$(SIGNOFF) extract -D folded= $(CORE_CONFIG) vco_core
	$(TCLSH) tools/fold_fingers.tcl build/extracted/vco_core.spice $@

# doc/vco_core_layout.png, committed, is made here from the built GDS
layout-image: $(CORE_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/vco_core_layout.png
