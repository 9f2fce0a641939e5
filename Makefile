# wattsi

SIGNOFF ?= signoff
BENCHES := march read write wake pd sine directed
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views check signoff tests pending clean review review-dr1 review-mismatch march \
  review-write-mismatch plots

all: views
	$(SIGNOFF) sim benches/review.toml march --corner tt --samples 0

include rtl/cosim.mk

# the drawn core: make layout
include layout/layout.mk

# design-review block decks at the locked corners (DR-3, DR-5): make review
include benches/review.mk

# the write energy by block and phase at tt 1.2 V: make energy
include benches/energy.mk

# the timed model's block benches at every corner and its curves: make model-parameters,
# make model-curves
include model/model.mk

# bench programs: the client's control commands, the expected data and the preload
views: build/seq_cosim.so $(BENCHES:%=build/programs/%/program.txt) layout

build/programs/%/program.txt: benches/program.tcl
	tclsh benches/program.tcl $* build/programs/$*

# the sine bench's client times its operations on the swinging supply
build/programs/sine/program.txt: benches/program.tcl benches/sine_client.tcl
	tclsh benches/sine_client.tcl build/programs/sine


# the datasheet's curves from their committed tables, drawn into build/plots (gnuplot
# doc/plots.gp draws the committed pictures in doc/)
plots:
	mkdir -p build/plots
	gnuplot -e "out='build/plots'" doc/plots.gp

# the whole sign-off: every configuration, the open list, the project's own tests
check: views plots
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $$(nproc) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== tests"; tclsh tests/run.tcl || status=1; \
	exit $$status

tests:
	tclsh tests/run.tcl

# Design-review runs of the whole macro, too long for the sign-off, each with one ngspice and
# its table (benches/review_runs.tcl), which reads every run, also one that stopped early.
# signoff's own verdict is in the .log beside each folder; a run that stops is a result.
# DR-1: the directed words at tt and sf 0.75 V
review-dr1: review-dr1-tt review-dr1-sf

review-dr1-%: views
	@mkdir -p build/review-dr1
	-$(SIGNOFF) sim benches/review.toml directed --corner $* --samples 0 -j 1 \
	  --out build/review-dr1/$* > build/review-dr1/$*.log 2>&1
	tclsh benches/review_runs.tcl directed build/review-dr1/$* build/programs/directed/program.txt

# the whole-macro read, write, wake and pd benches at the crossed corners (benches/review.mk)
crossed-macro: views

# R2-5: the write bench with 20 mismatch samples at sf 0.75 V 0 C
review-write-mismatch: views
	@mkdir -p build
	-$(SIGNOFF) sim signoff/wattsi.toml write --corner sf --at vdd=0.75 --at temp=0 --samples 20 -j 1 \
	  --out build/review-r25 > build/review-r25.log 2>&1
	tclsh benches/review_runs.tcl write build/review-r25 build/programs/write/program.txt

# the whole march at every corner and supply its rows name, outside the sign-off, whose
# time it does not fit (eleven runs of 80 to 140 minutes each with eight side by side)
march: views
	$(SIGNOFF) sim benches/review.toml march --samples 0 --out build/march

# DR-2 and DR-11: the read with D at the complement of each word, 20 mismatch samples at each
# 0.75 V corner at its own temperature (benches/review.mk)
review-mismatch: review-mismatch-ss review-mismatch-sf review-mismatch-fs

review-mismatch-%: views
	@mkdir -p build/review-mismatch
	-$(SIGNOFF) sim signoff/wattsi.toml read --corner $* --at vdd=0.75 --at temp=$(word 5,$(REVIEW_$*)) \
	  --samples 20 -j 1 --out build/review-mismatch/$* > build/review-mismatch/$*.log 2>&1
	tclsh benches/review_runs.tcl read build/review-mismatch/$* build/programs/read/program.txt

clean:
	rm -rf build
