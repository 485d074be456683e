# ------------------------------------------------------------------------------
# Makefile.inc  Sequencer co-simulation, bench and flow targets
# ------------------------------------------------------------------------------
IVERILOG  ?= iverilog
COSIM_VVP := build/cosim/topaz_seq_cosim.vvp
SEQ_RTL   := rtl/topaz_seq.sv

.PHONY: cosim logic flow

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/topaz_seq_cosim.sv $(SEQ_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/topaz_seq_cosim.sv $(SEQ_RTL)

logic:
	bash tests/logic/run_logic.sh

flow:
	bash flow/run_flow.sh
