# wattsi timed model: its block benches at every corner and its curves
#   make model-parameters   block benches at the five locked corners (schematic), their fits,
#                           and the model's default fit, model/wattsi_fit.svh
#   make model-curves       read access and write time from the model, 0.75 to 1.32 V at
#                           every corner: build/model/curves.txt, copied to doc/model-curves.txt
# (or make -f model/model.mk TARGET). The block benches of one corner cost about 3 CPU-min;
# never more than two run at once, whatever -j is.

MODEL_MK := $(lastword $(MAKEFILE_LIST))
MODEL_DIR := build/model
MODEL_CORNERS := tt ss ff sf fs
MODEL_BLOCKS := model/blocks.tcl model/figures.tcl model/benches/array.sp model/benches/ctrl.sp \
  model/benches/detector.sp $(wildcard cells/*.sp)
MODEL_SOURCES := model/wattsi_model.sv model/wattsi_fit.svh rtl/seq.sv

.PHONY: model-parameters model-blocks model-curves

model-parameters:
	@$(MAKE) --no-print-directory -f $(MODEL_MK) -j2 model-blocks
	tclsh model/fit.tcl --include model/wattsi_fit.svh $(foreach c,$(MODEL_CORNERS),$(c)=$(MODEL_DIR)/$(c)/fit.txt)

model-blocks: $(MODEL_CORNERS:%=$(MODEL_DIR)/%/fit.txt)

# the block figures and the fit of one corner; the run's log is kept either way
$(MODEL_DIR)/%/fit.txt: $(MODEL_BLOCKS) model/fit.tcl
	@mkdir -p $(@D)
	tclsh model/blocks.tcl $(@D) $* > $(@D)/blocks.log 2>&1 || { cat $(@D)/blocks.log; exit 1; }
	tclsh model/fit.tcl $(@D)/blocks.txt $@ > $(@D)/fit.log || { cat $(@D)/fit.log; exit 1; }

model-curves: $(MODEL_DIR)/curves.txt
	cp $< doc/model-curves.txt

$(MODEL_DIR)/curves.txt: model/curves.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -I $(CURDIR) -o $(MODEL_DIR)/curves.vvp model/curves.sv $(MODEL_SOURCES:%.svh=)
	vvp -n $(MODEL_DIR)/curves.vvp | grep -v '\$$finish' > $@
