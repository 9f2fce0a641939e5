# drawn core

# Magic draws build/layout/core.gds from layout/core.tcl with the kit's device generators.
# Magic reports a script error and still exits 0, so the log is checked.
LAYOUT_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout

.PHONY: layout
layout: $(LAYOUT_WORK)/core.gds

$(LAYOUT_WORK)/core.gds: layout/core.tcl layout/layout.mk
	rm -rf $(LAYOUT_WORK)
	mkdir -p $(LAYOUT_WORK)
	cd $(LAYOUT_WORK) && magic -dnull -noconsole -rcfile $(LAYOUT_RC) ../../layout/core.tcl \
	  < /dev/null > magic.log 2>&1
	@if grep -q "Error parsing" $(LAYOUT_WORK)/magic.log; then \
	  grep "Error parsing" $(LAYOUT_WORK)/magic.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "layout: Magic wrote no $@, see $(LAYOUT_WORK)/magic.log"; exit 1; }
	@grep "^core:" $(LAYOUT_WORK)/magic.log

# the picture in doc/layout.md
.PHONY: layout-plot
layout-plot: $(LAYOUT_WORK)/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png
