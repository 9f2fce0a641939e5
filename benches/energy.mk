# wattsi: write energy by block and phase

ENERGY_DIR := build/energy
ENERGY_KIT := $(PDK_ROOT)/ihp-sg13g2
ENERGY_LIBS := $(ENERGY_KIT)/libs.tech/ngspice/models
ENERGY_GENERATED := $(addprefix $(ENERGY_DIR)/,netlist.sp save.sp dump.ctl)
ENERGY_PROGRAM := build/programs/energy/program.txt

.PHONY: energy

# print the table of the dearest flipping write (build/energy/table.md)
energy: $(ENERGY_DIR)/table.md
	@cat $<

# split the supplies of cells/wattsi.sp; files left as they were keep their time
$(ENERGY_GENERATED) &: benches/energy.tcl $(wildcard cells/*.sp)
	tclsh benches/energy.tcl netlist . $(ENERGY_DIR)

$(ENERGY_PROGRAM): benches/energy.tcl benches/program.tcl
	tclsh benches/energy.tcl program build/programs/energy

# run at tt 1.2 V 27 C from the project's root, as the review decks do, with the kit's
# start-up file naming the kit outright
$(ENERGY_DIR)/energy.dat: $(ENERGY_GENERATED) $(ENERGY_PROGRAM) benches/energy.sp benches/harness.sp \
  build/seq_cosim.so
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
	  echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set norefvalue'; \
	  echo 'set numdgt=10'; } > $(ENERGY_DIR)/.spiceinit
	@echo "energy: ngspice on $(ENERGY_DIR)/deck.sp"
	@SPICE_USERINIT_DIR=$(ENERGY_DIR) ngspice -b $(ENERGY_DIR)/deck.sp > $(ENERGY_DIR)/ngspice.log 2>&1 \
	  || { echo "energy: ngspice failed, see $(ENERGY_DIR)/ngspice.log"; exit 1; }
	@test -s $@ || { echo "energy: ngspice wrote no waveforms, see $(ENERGY_DIR)/ngspice.log"; exit 1; }

# a failed table leaves none behind
$(ENERGY_DIR)/table.md: $(ENERGY_DIR)/energy.dat $(ENERGY_PROGRAM) benches/energy.tcl benches/figures.tcl
	tclsh benches/energy.tcl table $< $(ENERGY_PROGRAM) 1.2 > $@.new || { rm -f $@.new; exit 1; }
	@mv $@.new $@
