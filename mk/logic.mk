# SEQUENCER
LOGIC_DIR := build/logic
COSIM_DIR := build/cosim

.PHONY: logic cosim

$(LOGIC_DIR)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s sequencer_tb rtl/sequencer.sv tests/sequencer_tb.sv

# vvp exits 0 even when checks fail, so the summary line is the verdict.
# A crash or a missing summary fails too.
logic: $(LOGIC_DIR)/sequencer_tb.vvp
	vvp -n $< > $(LOGIC_DIR)/sequencer_tb.log; status=$$?; cat $(LOGIC_DIR)/sequencer_tb.log; exit $$status
	@tail -n 1 $(LOGIC_DIR)/sequencer_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' \
		|| { echo "logic: sequencer_tb failed"; exit 1; }

# COSIM
# ngspice loads this through d_cosim (simulation="ivlng"), with the path
# given in sim_args.
$(COSIM_DIR)/sequencer_cosim.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s sequencer_cosim rtl/sequencer.sv benches/sequencer_cosim.sv

cosim: $(COSIM_DIR)/sequencer_cosim.vvp
