# wattsi timed model: its fit at every corner and its curves
#   make model-parameters   the model bench (model/bench.tcl, in benches/review.toml) at each of the five locked
#                           corners through signoff, two at a time: the block benches, their
#                           fit and the agreement with the whole-macro read, on the netlist
#                           that the sign-off simulates; then the model's default fit,
#                           model/wattsi_fit.svh, from the five fits (7 to 9 CPU-min a corner)
#   make model-curves       read access and write time from the model, 0.75 to 1.32 V at
#                           every corner: build/model/curves.txt, copied to doc/model-curves.txt
# (or make -f model/model.mk TARGET)

MODEL_MK := $(lastword $(MAKEFILE_LIST))
MODEL_DIR := build/model
MODEL_CORNERS := tt ss ff sf fs
MODEL_SOURCES := model/wattsi_model.sv model/wattsi_fit.svh rtl/seq.sv

.PHONY: model-parameters model-corners model-curves

model-parameters:
	@$(MAKE) --no-print-directory -f $(MODEL_MK) -j2 model-corners
	tclsh model/fit.tcl --include model/wattsi_fit.svh $(foreach c,$(MODEL_CORNERS),$(c)=$(MODEL_DIR)/$(c)/fit.txt)

model-corners: $(MODEL_CORNERS:%=$(MODEL_DIR)/%/fit.txt)

# one corner's model bench; the fit stands even where a whole-macro read stops, and the
# bench's log keeps the agreement's figures or the reason there are none
$(MODEL_DIR)/%/fit.txt: model/bench.tcl model/blocks.tcl model/figures.tcl model/fit.tcl \
    model/agreement.sv model/wattsi_model.sv model/benches/array.sp model/benches/ctrl.sp \
    model/benches/detector.sp $(wildcard cells/*.sp) benches/read.sp benches/harness.sp
	@mkdir -p $(@D)
	-signoff sim benches/review.toml model --corner $* --samples 0 -j 1 --out $(@D)/signoff \
	  > $(@D)/sim.log 2>&1
	@cp $(@D)/signoff/spec/model/$*/command.log $(@D)/ || { cat $(@D)/sim.log; exit 1; }
	@cp $(@D)/signoff/spec/model/$*/fit.txt $(@D)/ || { cat $(@D)/command.log; exit 1; }
	@grep "read_error_pct = \|model bench: " $(@D)/command.log

model-curves: $(MODEL_DIR)/curves.txt
	cp $< doc/model-curves.txt

$(MODEL_DIR)/curves.txt: model/curves.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -I $(CURDIR) -o $(MODEL_DIR)/curves.vvp model/curves.sv $(filter %.sv,$(MODEL_SOURCES))
	vvp -n $(MODEL_DIR)/curves.vvp | grep -v '\$$finish' > $@
