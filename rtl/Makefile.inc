# SEQUENCER
# d_cosim loads the first root module it finds, so the cosim image is built
# with the wrapper as its only root.
SEQUENCER_RTL := rtl/sequencer.sv

build/rtl/sequencer.vvp: $(SEQUENCER_RTL) rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

build/rtl/sequencer_tb.vvp: $(SEQUENCER_RTL) tests/rtl/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $^

build/rtl/sequencer_shared.vvp: $(SEQUENCER_RTL) rtl/sequencer_shared_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_shared_cosim -o $@ $^

build/rtl/sequencer_shared_tb.vvp: $(SEQUENCER_RTL) tests/rtl/sequencer_shared_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_shared_tb -o $@ $^

.PHONY: rtl sequencer-check sequencer-shared-check
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_shared.vvp

sequencer-check: build/rtl/sequencer_tb.vvp
	vvp -n $<

sequencer-shared-check: build/rtl/sequencer_shared_tb.vvp
	vvp -n $<
