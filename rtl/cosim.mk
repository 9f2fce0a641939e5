# sequencer co-simulation library

# ngspice's vlnggen names its library after the first source that ends in .v,
# so the wrapper is linked in as seq_cosim.v (Verilator still reads it as
# SystemVerilog). Verilator's own compiler flags are used, without -march=native.
COSIM_SOURCES := rtl/seq_cosim.sv rtl/seq.sv
COSIM_WORK    := build/cosim
COSIM_OBJECTS := verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a

# vlnggen links every symbol global; the library is linked again with rtl/cosim.map so
# that only its entry point is seen outside it.
COSIM_LIBRARY := build/seq_cosim.so

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk rtl/cosim.map
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s $(CURDIR)/rtl/seq_cosim.sv $(COSIM_WORK)/seq_cosim.v
	cd $(COSIM_WORK) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS \
	  ngspice -b vlnggen -- --top-module seq_cosim seq_cosim.v $(CURDIR)/rtl/seq.sv \
	  > vlnggen.log 2>&1
	test -f $(COSIM_WORK)/seq_cosim.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	g++ --shared $(addprefix $(COSIM_WORK)/seq_cosim_obj_dir/,$(COSIM_OBJECTS)) -pthread \
	  -Wl,--version-script=rtl/cosim.map -o $@
