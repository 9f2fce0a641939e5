# wattsi: the design-review block decks at the locked corners and at their crossings.
#   make -f benches/review.mk review     (from the repository root, or `make review` once included)
#   make -f benches/review.mk crossed    (or `make crossed`)
# Each run gets build/review/DECK/CORNER/ with deck.sp (corner header + the deck), the kit's
# .spiceinit and ngspice.log, and runs there, so that files a deck writes stay with it.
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

# Crossings: each process corner at the other end of the supply or temperature range that
# the specification allows, and resistors and capacitors against the transistors. They are
# not sign-off corners and never enter signoff/.
REVIEW_ss-70c := mos_ss res_wcs cap_wcs 0.75 70
REVIEW_ss-1v32 := mos_ss res_wcs cap_wcs 1.32 0
REVIEW_ff-0c := mos_ff res_bcs cap_bcs 1.32 0
REVIEW_ff-0v75 := mos_ff res_bcs cap_bcs 0.75 70
REVIEW_sf-70c := mos_sf res_typ cap_typ 0.75 70
REVIEW_fs-0c := mos_fs res_typ cap_typ 0.75 0
REVIEW_ff-rcwcs := mos_ff res_wcs cap_wcs 1.32 70
REVIEW_ss-rcbcs := mos_ss res_bcs cap_bcs 0.75 0

# DR-3: both trip decks at every corner. DR-5: the write trip at typical and at 0.75 V, 0 C.
REVIEW_CORNERS := tt ss ff sf fs
REVIEW_RUNS := $(REVIEW_CORNERS:%=trips/%) $(REVIEW_CORNERS:%=pdone_trip/%) \
  write_trip/tt write_trip/ss write_trip/sf
REVIEW_SOURCES := $(wildcard cells/*.sp) $(REVIEW_MK) benches/review_table.tcl

# every block's shortest deck at the locked corners, for reference, and at the crossings
CROSSINGS := ss-70c ss-1v32 ff-0c ff-0v75 sf-70c fs-0c ff-rcwcs ss-rcbcs
CROSSED_CORNERS := $(REVIEW_CORNERS) $(CROSSINGS)
CROSSED_DECKS := write_trip snm trips pdone_trip decoder_tt wlsense header_tt iso wdriver ctrl_tt
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_DECKS:%=%/$(corner)))

.PHONY: review review-runs crossed crossed-runs

# the runs in a make of their own, never more than two ngspice at once whatever -j is
review:
	@$(MAKE) --no-print-directory -f $(REVIEW_MK) -j2 review-runs
	@tclsh benches/review_table.tcl $(REVIEW_DIR) $(REVIEW_RUNS)

review-runs: $(REVIEW_RUNS:%=$(REVIEW_DIR)/%/ok)

# every run is tried; the table fails on any run without its figures and on any criterion
# that a figure misses
crossed:
	-@$(MAKE) --no-print-directory -k -f $(REVIEW_MK) -j2 crossed-runs
	@tclsh benches/crossed_table.tcl $(REVIEW_DIR) $(CROSSED_CORNERS)

crossed-runs: $(CROSSED_RUNS:%=$(REVIEW_DIR)/%/ok)

# $(call review_deck,SOURCE,CORNER,DIR): the corner's header, then SOURCE with its
# includes of cells/ made absolute, run in DIR; the kit's .spiceinit finds its OSDI models
# through $PDK, which may name another kit, so the copy names the kit outright
define review_deck
{ set -- $(REVIEW_$(2)) && test $$# = 5 && { \
  echo "* wattsi review: $(notdir $(basename $(1))) at $(2)"; \
  echo ".lib $(REVIEW_LIBS)/cornerMOSlv.lib $$1"; \
  echo ".lib $(REVIEW_LIBS)/cornerRES.lib $$2"; \
  echo ".lib $(REVIEW_LIBS)/cornerCAP.lib $$3"; \
  echo ".temp $$5"; \
  echo ".param vdd=$$4"; \
  sed -e 's|^\.include cells/|.include $(CURDIR)/cells/|' $(1); } > $(3)/deck.sp && \
  sed -e 's|\$$PDK_ROOT/\$$PDK|$(REVIEW_KIT)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' \
    $(REVIEW_KIT)/libs.tech/ngspice/.spiceinit > $(3)/.spiceinit && \
  echo 'set num_threads=1' >> $(3)/.spiceinit && \
  cd $(3) && SPICE_USERINIT_DIR=. ngspice -b deck.sp > ngspice.log 2>&1; }
endef

# $* is DECK/CORNER; ok is written only when the run passed, the log is kept either way
.SECONDEXPANSION:
$(REVIEW_DIR)/%/ok: benches/blocks/$$(firstword $$(subst /, ,$$*)).sp $(REVIEW_SOURCES)
	@rm -f $@ && mkdir -p $(@D)
	@echo "review: $*"
	@$(call review_deck,benches/blocks/$(*D).sp,$(*F),$(@D)) \
	  || { echo "review: ngspice failed in $*, see $(@D)/ngspice.log"; exit 1; }
	@tclsh benches/review_table.tcl $(REVIEW_DIR) $* > /dev/null
	@touch $@

# the read SNM deck writes its two half-cell curves, and benches/snm.tcl takes the eyes
$(REVIEW_DIR)/snm/%/ok: benches/snm.sp benches/snm.tcl cells/bitcell.sp $(REVIEW_MK)
	@rm -f $@ && mkdir -p $(@D)
	@echo "review: snm/$*"
	@$(call review_deck,benches/snm.sp,$*,$(@D)) \
	  || { echo "review: ngspice failed in snm/$*, see $(@D)/ngspice.log"; exit 1; }
	@set -- $(REVIEW_$*) && tclsh benches/snm.tcl $(@D)/snm_q.dat $(@D)/snm_qb.dat $$4 \
	  > $(@D)/post.log 2>&1 || { echo "review: snm.tcl failed in snm/$*, see $(@D)/post.log"; exit 1; }
	@touch $@

# DR-6: a copy of the project whose write bench flips word 0's cell in column 15 back once,
# after its first write has driven and pulsed its wordline (a deliberate test bug,
# tests/faults/column15_flipped_back.patch), so that its read-back is wrong and the
# controller must drive again: more drive pulses than writes. The same bench on this tree
# gives each write's time without the retry. One ngspice at a time; the copy holds the
# tracked files only. signoff voids a run that ngspice stops early, so the figures are also
# taken here from whatever waveform a run left. RETRY_CORNER names a locked corner, at its
# own supply and temperature.
RETRY_CORNER ?= tt
REVIEW_RETRY := $(REVIEW_DIR)/dr6-retry/$(RETRY_CORNER)
RETRY_VDD := $(word 4,$(REVIEW_$(RETRY_CORNER)))
RETRY_TEMP := $(word 5,$(REVIEW_$(RETRY_CORNER)))
RETRY_POINT = test -n "$(RETRY_TEMP)" || { echo "review-retry: no corner $(RETRY_CORNER)"; exit 1; }
.PHONY: review-retry review-retry-figures
review-retry: views
	@$(RETRY_POINT)
	rm -rf $(REVIEW_RETRY) && mkdir -p $(REVIEW_RETRY)/tree
	git ls-files -z | xargs -0 cp --parents -t $(REVIEW_RETRY)/tree
	cd $(REVIEW_RETRY)/tree && patch -p1 < tests/faults/column15_flipped_back.patch
	$(MAKE) --no-print-directory -C $(REVIEW_RETRY)/tree views
	@echo "review-retry: the copy at $(RETRY_CORNER), $(RETRY_VDD) V, $(RETRY_TEMP) C"
	-cd $(REVIEW_RETRY)/tree && signoff sim signoff/wattsi.toml write --corner $(RETRY_CORNER) \
	  --samples 0 -j 1 --at vdd=$(RETRY_VDD) --at temp=$(RETRY_TEMP) \
	  --out $(CURDIR)/$(REVIEW_RETRY)/signoff > $(CURDIR)/$(REVIEW_RETRY)/sim.log 2>&1
	@echo "review-retry: this tree at $(RETRY_CORNER), $(RETRY_VDD) V, $(RETRY_TEMP) C"
	-signoff sim signoff/wattsi.toml write --corner $(RETRY_CORNER) --samples 0 -j 1 \
	  --at vdd=$(RETRY_VDD) --at temp=$(RETRY_TEMP) --out $(REVIEW_RETRY)/baseline \
	  > $(REVIEW_RETRY)/baseline.log 2>&1
	@$(MAKE) --no-print-directory -f $(REVIEW_MK) review-retry-figures RETRY_CORNER=$(RETRY_CORNER)

# the figures of both runs, and each write's attempts against the same write without the
# disturb; fails unless some write was retried
review-retry-figures:
	@$(RETRY_POINT)
	@echo "== the copy (signoff)" && cat $(REVIEW_RETRY)/sim.log
	@echo "== this tree (signoff)" && cat $(REVIEW_RETRY)/baseline.log
	-@tclsh benches/figures.tcl write $(REVIEW_RETRY)/signoff/spec/write/*/write.dat \
	  $(REVIEW_RETRY)/tree/build/programs/write/program.txt $(RETRY_VDD) > $(REVIEW_RETRY)/figures.txt 2>&1
	@echo "== the copy (benches/figures.tcl)" && cat $(REVIEW_RETRY)/figures.txt
	-@tclsh benches/write_attempts.tcl $(REVIEW_RETRY)/signoff/spec/write/*/write.dat \
	  $(REVIEW_RETRY)/tree/build/programs/write/program.txt $(RETRY_VDD) \
	  $(REVIEW_RETRY)/baseline/spec/write/*/write.dat > $(REVIEW_RETRY)/attempts.txt 2>&1
	@echo "== each write (benches/write_attempts.tcl)" && cat $(REVIEW_RETRY)/attempts.txt
	@grep -Eq "^retried_writes = [1-9]" $(REVIEW_RETRY)/attempts.txt \
	  || { echo "review-retry: no write was retried"; exit 1; }

# The whole-macro benches at each crossing (benches/crossed.toml, which names the crossings
# above as corners) and at the locked corners for reference: wake, write, pd and read, the
# longest first, one ngspice at a time unless MACRO_JOBS says more. Each run, one bench at
# one crossing at that crossing's supply and temperature, keeps signoff's folder, its log
# (sim.log), the run's deck and ngspice log, and post.log, the run's figures and how it ended
# from benches/crossed_table.tcl -lines, written for every run that was made, also one that
# stopped; crossed_table.tcl -macro then judges them. Needs make views.
MACRO_DIR := build/review-macro
MACRO_JOBS ?= 1
MACRO_BENCHES := wake write pd read
MACRO_RUNS := $(foreach bench,$(MACRO_BENCHES),$(CROSSED_CORNERS:%=$(bench)/%))
MACRO_INPUTS := build/seq_cosim.so build/layout/core.gds benches/crossed.toml \
  benches/crossed_table.tcl benches/review_runs.tcl benches/figures.tcl

.PHONY: crossed-macro crossed-macro-runs
crossed-macro:
	-@$(MAKE) --no-print-directory -k -f $(REVIEW_MK) -j$(MACRO_JOBS) crossed-macro-runs
	@tclsh benches/crossed_table.tcl -macro $(MACRO_DIR) $(CROSSED_CORNERS)

crossed-macro-runs: $(MACRO_RUNS:%=$(MACRO_DIR)/%/post.log)

# $* is BENCH/CORNER
$(MACRO_DIR)/%/post.log: build/programs/$$(*D)/program.txt benches/$$(*D).sp $(MACRO_INPUTS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "crossed-macro: $(*D) at $(*F)"
	@set -- $(REVIEW_$(*F)) && test $$# = 5 || { echo "crossed-macro: no crossing $(*F)"; exit 1; }
	-@set -- $(REVIEW_$(*F)) && signoff sim benches/crossed.toml $(*D) --corner $(*F) --at vdd=$$4 \
	  --at temp=$$5 --samples 0 -j 1 --out $(@D)/signoff > $(@D)/sim.log 2>&1
	@cat $(@D)/sim.log
	@run=$$(ls -d $(@D)/signoff/spec/$(*D)/*/ | head -1) && test -n "$$run" \
	  && cp $$run/run.sp $(@D)/deck.sp && cp $$run/run.log $(@D)/ngspice.log
	@tclsh benches/crossed_table.tcl -lines $(*D) $(@D)/signoff build/programs/$(*D)/program.txt > $@.new
	@mv $@.new $@
