# wattsi: the write energy by block and phase, at tt 1.2 V 27 C: make energy
# The deck runs ngspice directly from the project's root, like the review decks, on a
# netlist that benches/energy.tcl makes from cells/wattsi.sp. The table goes to
# build/energy/table.md.

ENERGY_DIR := build/energy
ENERGY_KIT := $(PDK_ROOT)/ihp-sg13g2
ENERGY_LIBS := $(ENERGY_KIT)/libs.tech/ngspice/models
ENERGY_SOURCES := benches/energy.sp benches/energy.tcl benches/harness.sp benches/program.tcl \
  benches/figures.tcl $(wildcard cells/*.sp)

.PHONY: energy

energy: $(ENERGY_DIR)/table.md
	@cat $<

$(ENERGY_DIR)/netlist.sp: $(ENERGY_SOURCES)
	tclsh benches/energy.tcl netlist . $(ENERGY_DIR)

build/programs/energy/program.txt: benches/energy.tcl benches/program.tcl
	tclsh benches/energy.tcl program build/programs/energy

# the corner header, then the deck; the kit's start-up file with the kit named outright
$(ENERGY_DIR)/energy.dat: $(ENERGY_DIR)/netlist.sp build/programs/energy/program.txt build/seq_cosim.so
	@rm -f $@
	@{ echo "* wattsi energy at tt"; \
	  echo ".lib $(ENERGY_LIBS)/cornerMOSlv.lib mos_tt"; \
	  echo ".lib $(ENERGY_LIBS)/cornerRES.lib res_typ"; \
	  echo ".lib $(ENERGY_LIBS)/cornerCAP.lib cap_typ"; \
	  echo ".include $(ENERGY_KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.2"; \
	  tail -n +2 benches/energy.sp; } > $(ENERGY_DIR)/deck.sp
	@{ grep '^osdi' $(ENERGY_KIT)/libs.tech/ngspice/.spiceinit \
	    | sed -e 's|\$$PDK_ROOT/\$$PDK|$(ENERGY_KIT)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g'; \
	  echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set numdgt=10'; } > $(ENERGY_DIR)/.spiceinit
	@echo "energy: ngspice on $(ENERGY_DIR)/deck.sp"
	@SPICE_USERINIT_DIR=$(ENERGY_DIR) ngspice -b $(ENERGY_DIR)/deck.sp > $(ENERGY_DIR)/ngspice.log 2>&1 \
	  || { echo "energy: ngspice failed, see $(ENERGY_DIR)/ngspice.log"; exit 1; }
	@test -s $@ || { echo "energy: ngspice wrote no waveforms"; exit 1; }

$(ENERGY_DIR)/table.md: $(ENERGY_DIR)/energy.dat benches/energy.tcl benches/figures.tcl
	tclsh benches/energy.tcl table $< build/programs/energy/program.txt 1.2 > $@.new
	@mv $@.new $@
