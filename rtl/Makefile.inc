# SEQUENCER RTL

IVERILOG ?= iverilog

RTL_SOURCES := rtl/demwake_seq.sv

.PHONY: rtl
rtl: build/rtl/demwake_seq.vvp

build/rtl/demwake_seq.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s demwake_seq -o $@ $(RTL_SOURCES)
