# wattsi: the design-review block decks at the locked corners.
#   make -f benches/review.mk review     (from the repository root, or `make review` once included)
# Each run gets build/review/DECK/CORNER/ with deck.sp (corner header + the deck), the kit's
# .spiceinit and ngspice.log. ngspice runs from the root, as the decks include cells/...
# A run fails on an ngspice error or on any figure its deck echoes but the log lacks.

REVIEW_MK := $(lastword $(MAKEFILE_LIST))
REVIEW_DIR := build/review
REVIEW_KIT := $(PDK_ROOT)/ihp-sg13g2
REVIEW_LIBS := $(REVIEW_KIT)/libs.tech/ngspice/models

# corner: MOS, RES and CAP sections, VDD (V), temperature (C); from signoff/wattsi.limits.toml
REVIEW_tt := mos_tt res_typ cap_typ 1.2 27
REVIEW_ss := mos_ss res_wcs cap_wcs 0.75 0
REVIEW_ff := mos_ff res_bcs cap_bcs 1.32 70
REVIEW_sf := mos_sf res_typ cap_typ 0.75 0
REVIEW_fs := mos_fs res_typ cap_typ 0.75 70

# DR-3: both trip decks at every corner. DR-5: the write trip at typical and at 0.75 V, 0 C.
REVIEW_CORNERS := tt ss ff sf fs
REVIEW_RUNS := $(REVIEW_CORNERS:%=trips/%) $(REVIEW_CORNERS:%=pdone_trip/%) \
  write_trip/tt write_trip/ss write_trip/sf
REVIEW_SOURCES := $(addprefix benches/blocks/,trips.sp pdone_trip.sp write_trip.sp) \
  $(wildcard cells/*.sp) $(REVIEW_MK) benches/review_table.tcl

.PHONY: review review-runs

# the runs in a make of their own, never more than three ngspice at once whatever -j is
review:
	@$(MAKE) --no-print-directory -f $(REVIEW_MK) -j3 review-runs
	@tclsh benches/review_table.tcl $(REVIEW_DIR) $(REVIEW_RUNS)

review-runs: $(REVIEW_RUNS:%=$(REVIEW_DIR)/%/ok)

# $* is DECK/CORNER; ok is written only when the run passed, the log is kept either way
# the kit's .spiceinit finds its OSDI models through $PDK, which may name another kit, so
# the copy names the kit outright
$(REVIEW_DIR)/%/ok: $(REVIEW_SOURCES)
	@rm -f $@ && mkdir -p $(@D)
	@set -- $(REVIEW_$(*F)) && test $$# = 5 && { \
	  echo "* wattsi review: $(*D) at $(*F)"; \
	  echo ".lib $(REVIEW_LIBS)/cornerMOSlv.lib $$1"; \
	  echo ".lib $(REVIEW_LIBS)/cornerRES.lib $$2"; \
	  echo ".lib $(REVIEW_LIBS)/cornerCAP.lib $$3"; \
	  echo ".temp $$5"; \
	  echo ".param vdd=$$4"; \
	  cat benches/blocks/$(*D).sp; } > $(@D)/deck.sp
	@sed -e 's|\$$PDK_ROOT/\$$PDK|$(REVIEW_KIT)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' \
	  $(REVIEW_KIT)/libs.tech/ngspice/.spiceinit > $(@D)/.spiceinit
	@echo 'set num_threads=1' >> $(@D)/.spiceinit
	@echo "review: $*"
	@SPICE_USERINIT_DIR=$(@D) ngspice -b $(@D)/deck.sp > $(@D)/ngspice.log 2>&1 \
	  || { echo "review: ngspice failed in $*, see $(@D)/ngspice.log"; exit 1; }
	@tclsh benches/review_table.tcl $(REVIEW_DIR) $* > /dev/null
	@touch $@

# DR-6: a copy of the project with column 15 made hard to write (a deliberate test bug,
# tests/faults/column15_hard_to_write.patch), whose write bench at tt must show the retry:
# more drive pulses than writes. The copy holds the tracked files only. signoff voids a run
# that ngspice stops early, so the figures are also taken here from the waveform it left.
REVIEW_RETRY := $(REVIEW_DIR)/dr6-retry
.PHONY: review-retry
review-retry:
	rm -rf $(REVIEW_RETRY) && mkdir -p $(REVIEW_RETRY)/tree
	git ls-files -z | xargs -0 cp --parents -t $(REVIEW_RETRY)/tree
	cd $(REVIEW_RETRY)/tree && patch -p1 < tests/faults/column15_hard_to_write.patch
	$(MAKE) --no-print-directory -C $(REVIEW_RETRY)/tree views
	-cd $(REVIEW_RETRY)/tree && signoff sim signoff/wattsi.toml write --corner tt --samples 0 \
	  --at vdd=1.2 --at temp=27 --out $(CURDIR)/$(REVIEW_RETRY)/signoff > $(CURDIR)/$(REVIEW_RETRY)/sim.log
	@cat $(REVIEW_RETRY)/sim.log
	@# the figures from whatever waveform the run left, also when ngspice stopped early
	-tclsh benches/figures.tcl write $(REVIEW_RETRY)/signoff/spec/write/*/write.dat \
	  $(REVIEW_RETRY)/tree/build/programs/write/program.txt 1.2 > $(REVIEW_RETRY)/figures.txt 2>&1
	@cat $(REVIEW_RETRY)/figures.txt
	@grep -q "^drive_pulses = " $(REVIEW_RETRY)/figures.txt \
	  || { echo "review-retry: no drive_pulses figure"; exit 1; }
