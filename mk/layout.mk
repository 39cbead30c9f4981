# ============================================================================
# layout.mk    Magic layouts of the drawn cells and their pictures
# ============================================================================

MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE    ?= python3
DRAWN_CELLS   := ota1 int1_sc ofs_array
LAYOUT_CELLS  := $(foreach cell,$(DRAWN_CELLS),$(if $(wildcard layout/$(cell).tcl),$(cell)))
LAYOUT_GDS    := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNG    := $(LAYOUT_CELLS:%=doc/layout/%.png)

.PHONY: layout layout-png

# ----------------------------------------------------------------------------
# GDS from the Magic scripts
# ----------------------------------------------------------------------------

# Each script runs from the project root and writes build/layout/CELL.gds.
layout: $(LAYOUT_GDS)

# Magic exits 0 after a Tcl error, so the old GDS is removed first and a
# script that stops early leaves no file for the test below.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	test -s $@ || { cat build/layout/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Pictures for the docs
# ----------------------------------------------------------------------------

layout-png: $(LAYOUT_PNG)

doc/layout/%.png: build/layout/%.gds tools/layout_png.py
	mkdir -p doc/layout
	$(PYTHON_EXE) tools/layout_png.py $< $@
