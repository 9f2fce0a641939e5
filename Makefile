# wattsi

SIGNOFF ?= signoff
BENCHES := march read write wake pd
CLIENTS := march read write wake
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views check signoff tests pending clean

all: views
	$(SIGNOFF) sim signoff/wattsi.toml march --corner tt

include rtl/cosim.mk

# bench programs, preloads and clients
views: build/seq_cosim.so $(BENCHES:%=build/programs/%/program.txt) $(CLIENTS:%=build/client/%/client.so)

build/programs/%/program.txt: benches/program.tcl
	tclsh benches/program.tcl $* build/programs/$*

build/client/%/client.so: benches/client.sv build/programs/%/program.txt
	rm -rf build/client/$*
	mkdir -p build/client/$*
	ln -sf ../../../benches/client.sv build/client/$*/client.v
	cd build/client/$* && ngspice vlnggen -- -I../../programs/$* client.v > build.log 2>&1 || { cat build.log; exit 1; }
	test -f $@

# the whole sign-off: every configuration, the open list, the project's own tests
check: views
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

clean:
	rm -rf build
