# sequencer for d_cosim

.PHONY: rtl
rtl: build/rtl/khor_seq.vvp

build/rtl/khor_seq.vvp: rtl/khor_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s khor_seq -o $@ $<
