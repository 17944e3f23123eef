# Layout build
MAGIC         ?= magic
PYTHON_EXE    ?= python3
LAYOUT_BUILD  := $(or $(BUILD),build)/layout
LAYOUT_CELLS  := wts_sense wts_vcobias wts_vco wts_vcoout wts_lshift
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_RC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Draw one cell; Magic leaves no GDS when the script stops on an error
$(LAYOUT_BUILD)/%.gds: layout/core.tcl layout/layout.mk
	@test -n "$$PDK_ROOT" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@command -v $(MAGIC) >/dev/null || { echo "layout: $(MAGIC) not found" >&2; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_BUILD) LAYOUT_CELLS=$* $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) layout/core.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@grep '^layout:' $(LAYOUT_BUILD)/$*.log
	@test -s $@ || { echo "layout: no $@; see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }

# Pictures of the drawn cells for the design document
layout-png: doc/wts_sense_layout.png doc/wts_vcobias_layout.png doc/wts_vco_layout.png doc/wts_vcoout_layout.png \
  doc/wts_lshift_layout.png

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
