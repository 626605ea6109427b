# FREEZE BENCH
# written as signoff names the run folders (tt_scale_0.9)
FREEZE_SCALES := 0.9 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.0 \
                 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.1
FREEZE_JOBS := 2
FREEZE_NAME := freeze
FREEZE_RUN := build/freeze
FREEZE_RECORD := doc/freeze.txt
FREEZE_FIT := --from 5n --fit-from 100n --to 400n --period 2.3n --vdd 1.8
FREEZE_NETLIST := build/signoff/core/netlists/core.spice

freeze_empty :=
freeze_comma := ,
freeze_list := $(subst $(freeze_empty) $(freeze_empty),$(freeze_comma),$(strip $(FREEZE_SCALES)))

.PHONY: freeze freeze-record

# The core's cell names its layout, so --schematic is what puts the ring's schematic in the run.
freeze: layout
	@mkdir -p build/sweep_times
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if git status --porcelain -- benches circuits layout signoff | grep -q .; then \
	  commit="$$commit with uncommitted changes in benches, circuits, layout or signoff"; fi; \
	echo "$$commit" > build/sweep_times/freeze.commit
	/usr/bin/time -f '%U %S' -o build/sweep_times/freeze.cpu \
	  signoff sim signoff/suislew.toml freeze --corner tt --schematic -j $(FREEZE_JOBS) \
	  --at scale=$(freeze_list) --out $(FREEZE_RUN) > build/sweep_times/freeze.log 2>&1 \
	  || { cat build/sweep_times/freeze.log; exit 1; }
	signoff run signoff/core.toml --only drc,lvs,pex > build/sweep_times/freeze_pex.log 2>&1 \
	  || { cat build/sweep_times/freeze_pex.log; exit 1; }
	$(MAKE) --no-print-directory freeze-record

freeze-record:
	@[ -s build/sweep_times/freeze.cpu ] && [ -s build/sweep_times/freeze.commit ] && [ -s $(FREEZE_NETLIST) ] \
	  || { echo "freeze: no CPU time, commit or extracted core" >&2; exit 1; }
	@{ echo "# Freeze bench: the ring's schematic alone at tt under ideal complementary freeze pulses"; \
	  echo "# (20 ps edges) at 0 and 1.15 ns of every 2.3 ns period, fitted from 100 to 400 ns"; \
	  echo "# run $(FREEZE_NAME), written by make freeze-record"; \
	  echo "# signoff sim signoff/suislew.toml freeze --corner tt --schematic -j $(FREEZE_JOBS) --at scale=$(freeze_list) --out $(FREEZE_RUN)"; \
	  echo "# commit $$(cat build/sweep_times/freeze.commit), $$(awk '{ printf "%.0f", $$1 + $$2 }' build/sweep_times/freeze.cpu) s CPU"; \
	  echo; \
	  echo "## Fitted ratio to the stimulus rate, freeze length in % of 383 ps"; \
	  echo; \
	  points=; for scale in $(FREEZE_SCALES); do \
	    points="$$points $$(awk "BEGIN { print $$scale * 100 }")=$(FREEZE_RUN)/spec/freeze/tt_scale_$$scale/clk.txt"; \
	  done; \
	  python3 benches/ratio.py sweep --quantity 'freeze (%)' $(FREEZE_FIT) $$points || exit 1; \
	  echo; \
	  echo "## Stack nodes of the drawn core"; \
	  echo "# signoff run signoff/core.toml --only drc,lvs,pex, core netlist md5" \
	       "$$(awk '/^\.subckt core /,/^\.ends/' $(FREEZE_NETLIST) | md5sum | cut -c1-10)"; \
	  echo; \
	  python3 benches/ratio.py caps $(FREEZE_NETLIST) || exit 1; \
	} > $(FREEZE_RECORD).new || { rm -f $(FREEZE_RECORD).new; exit 1; }
	mv $(FREEZE_RECORD).new $(FREEZE_RECORD)
