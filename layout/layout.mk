# =============================================================================
# layout.mk   Block layouts and the folded extracted views
# =============================================================================

MAGIC          ?= magic
KLAYOUT        ?= klayout
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG    := signoff/irivco_core.toml
CORE_GDS       := build/layout/vco_core.gds
CORE_FOLDED    := build/extracted/vco_core_folded.spice
VARBIAS_CONFIG := signoff/vco_varbias.toml
VARBIAS_FOLDED := build/extracted/vco_varbias_folded.spice
BLOCKS         := vco_bias vco_varbias vco_buffer peak_detector prescaler
BLOCK_GDS      := $(patsubst %,build/layout/%.gds,$(BLOCKS))

.PHONY: layout layout-image

layout: $(CORE_GDS) $(CORE_FOLDED) $(BLOCK_GDS) $(VARBIAS_FOLDED)

# Magic reports a script error and still exits 0, so the GDS is removed
# first and must exist afterwards.
$(CORE_GDS): layout/vco_core.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl \
	    < /dev/null > build/layout/vco_core.log 2>&1
	@tail -1 build/layout/vco_core.log
	test -s $@

# The other blocks, each from its own script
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

# The varactor bias block, some 1,500 fingers, is folded in the same way;
# signoff extracts the other blocks itself.
$(VARBIAS_FOLDED): build/layout/vco_varbias.gds tools/fold_fingers.tcl $(VARBIAS_CONFIG) spice/vco_varbias.sp
	rm -f $@ build/extracted/vco_varbias.spice
	$(SIGNOFF) extract -D folded= $(VARBIAS_CONFIG) vco_varbias
	$(TCLSH) tools/fold_fingers.tcl build/extracted/vco_varbias.spice $@

# doc/NAME_layout.png, committed, are made here from the built GDS
layout-image: $(CORE_GDS) $(BLOCK_GDS)
	for cell in vco_core $(BLOCKS); do \
	    $(KLAYOUT) -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/$${cell}_layout.png || exit 1; \
	done
