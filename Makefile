# wattsi

SIGNOFF ?= signoff
BENCHES := march read write wake pd sine directed
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views check signoff tests pending clean review review-dr1 review-mismatch march plots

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

# design-review runs of the whole macro, too long for the sign-off: DR-1's directed words at
# tt and sf 0.75 V; DR-2 and DR-11, the read with D at the complement of each word, 20
# mismatch samples at each 0.75 V corner
review-dr1: views
	for corner in tt sf; do \
	  $(SIGNOFF) sim benches/review.toml directed --corner $$corner --samples 0 \
	    --out build/review-dr1/$$corner || exit 1; \
	done

# the whole march at every corner and supply its rows name, outside the sign-off, whose
# time it does not fit (eleven runs of 80 to 140 minutes each with eight side by side)
march: views
	$(SIGNOFF) sim benches/review.toml march --samples 0 --out build/march

review-mismatch: views
	for corner in ss sf fs; do \
	  $(SIGNOFF) sim signoff/wattsi.toml read --corner $$corner --at vdd=0.75 --samples 20 \
	    --out build/review-mismatch/$$corner || exit 1; \
	done

clean:
	rm -rf build
