# DRAWN LADDER CORE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := $(BUILD)/layout/r2r_core.gds
LAYOUT_REPORTS := $(BUILD)/layout/r2r_core_straps.spice $(BUILD)/layout/r2r_core_rules.txt

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS) $(LAYOUT_REPORTS)

# Magic exits 0 even when the script stops, so the GDS it should have written is checked.
# Magic writes rppd without EXTBlock (111/0): it is added over each resistor's poly, 0.18 um
# wider (Rppd.d), as the kit's own PCell draws it.
$(LAYOUT_GDS) $(LAYOUT_REPORTS) &: layout/r2r_core.tcl
	@mkdir -p $(@D)
	rm -f $(BUILD)/layout/r2r_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/r2r_core.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/r2r_core_magic.gds || { tail -n 5 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) -c 'import klayout.db as db; \
	  layout = db.Layout(); layout.read("$(BUILD)/layout/r2r_core_magic.gds"); top = layout.top_cell(); \
	  body = db.Region(top.begin_shapes_rec(layout.layer(128, 0))); \
	  poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))); \
	  block = (poly.interacting(body) + body).merged().sized(round(0.18 / layout.dbu)); \
	  top.shapes(layout.layer(111, 0)).insert(block); layout.write("$(LAYOUT_GDS)")'
	@cat $(BUILD)/layout/r2r_core_rules.txt
	@awk '/^lu_b_max_um =/ {seen++; if ($$3 + 0 > 20) bad = "LU.b"} \
	  /^wide_space_margin_um =/ {seen++; if ($$3 + 0 < 0) bad = "wide-line spacing"} \
	  END {if (seen != 2) bad = "a missing figure"; if (bad) {print "layout rule check fails: " bad; exit 1}}' \
	  $(BUILD)/layout/r2r_core_rules.txt

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/r2r_core_layout.png
