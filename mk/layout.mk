# ============================================================================
# layout.mk  Magic builds of the drawn blocks
# ============================================================================

LAYOUT_DIR    := build/layout
LAYOUT_CELLS  := ota trim_dac
LAYOUT_GDS    := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_GDS)

# Each script draws its cell and writes $(LAYOUT_DIR)/CELL.gds itself. Magic
# exits 0 after a Tcl error in batch mode, so the GDS is removed first and
# its absence fails the build.
$(LAYOUT_DIR)/%.gds: layout/%.tcl mk/layout.mk
	mkdir -p $(LAYOUT_DIR)/$*
	rm -f $@
	cd $(LAYOUT_DIR)/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1
	test -f $@ || { tail -40 $(LAYOUT_DIR)/$*/magic.log; exit 1; }
