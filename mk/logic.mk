# SEQUENCER
LOGIC_DIR := build/logic
COSIM_DIR := build/cosim

.PHONY: logic cosim

# The bench's script passes whenever the bench could judge, because sign-off reads its figure
# lines. This target fails on any failed check or unknown output as well.
logic:
	bash scripts/logic.sh $(LOGIC_DIR)
	@grep -qx 'failures = 0' $(LOGIC_DIR)/sequencer_tb.log \
		&& grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/sequencer_tb.log \
		|| { echo "logic: sequencer_tb failed"; exit 1; }

# COSIM
# ngspice loads this through d_cosim (simulation="ivlng"), with the path
# given in sim_args.
$(COSIM_DIR)/sequencer_cosim.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s sequencer_cosim rtl/sequencer.sv benches/sequencer_cosim.sv

cosim: $(COSIM_DIR)/sequencer_cosim.vvp
