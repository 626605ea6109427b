# SWEEPS
# Design runs outside CI. Each corner is its own target, so make -j2 runs two corners at once.
# The record in doc/ names the commit, copies each run's figures and misses from its post log,
# and fails when a run or its post log is missing.
SWEEP_CONFIG := signoff/suislew.toml
SWEEP_SLEW_CORNERS := tt ss_cold
SWEEP_PULSES_CORNERS := tt ss_cold ff_hot
SWEEP_RUN_FALL_CORNERS := ss_cold ff_hot

SWEEP_SLEW_TITLE := Slew sweep: core count in 500 ns from 86 to 114 % slew (5 pF / s on the pad), no flat tread wider than 3 %
SWEEP_PULSES_TITLE := Pulse sweep: core count in 500 ns under 200 ps ground pulses in 0.05 V steps, one per stimulus edge; the trip moves it by 3 or more
SWEEP_RUN_FALL_TITLE := Run-fall sweep: whole monitor, run falls at 30 moments across one ring period; every read N or N + 1 and equal to its clock pin count

.PHONY: sweeps sweep-slew sweep-pulses sweep-run-fall sweep-slew-record sweep-pulses-record sweep-run-fall-record

# sweep_run BENCH CORNER
# The commit and the state of the tree are taken when the run starts.
define sweep_run
	@mkdir -p build/sweep_times
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if git status --porcelain -- benches circuits layout signoff | grep -q .; then \
	  commit="$$commit with uncommitted changes in benches, circuits, layout or signoff"; fi; \
	echo "$$commit" > build/sweep_times/$(1)_$(2).commit
	/usr/bin/time -f '%U %S' -o build/sweep_times/$(1)_$(2).cpu \
	  signoff sim $(SWEEP_CONFIG) $(1) --corner $(2) --out build/$(1)_$(2) \
	  > build/sweep_times/$(1)_$(2).log 2>&1; \
	  status=$$?; cat build/sweep_times/$(1)_$(2).log; exit $$status
endef

# sweep_record BENCH CORNERS RECORD TITLE
define sweep_record
	@{ echo "# $(4)"; \
	  echo "# written by make $(subst _,-,$(1))-record from the runs below"; \
	  for corner in $(2); do \
	    run=build/$(1)_$$corner; \
	    times=build/sweep_times/$(1)_$$corner; \
	    cells=$$run/spec/$(1)/$$corner/cells.spice; \
	    [ -s $$times.cpu ] && [ -s $$times.commit ] && [ -s $$cells ] \
	      || { echo "$(1): no CPU time, commit or cells for $$corner" >&2; exit 1; }; \
	    core=$$(grep -m1 '^\* core' $$cells | sed 's/^\* //'); \
	    echo; \
	    echo "## $$corner"; \
	    echo "# signoff sim $(SWEEP_CONFIG) $(1) --corner $$corner --out $$run"; \
	    echo "# commit $$(cat $$times.commit), $$(awk '{ printf "%.0f", $$1 + $$2 }' $$times.cpu) s CPU"; \
	    echo "# $${core:-core schematic}, core netlist md5" \
	         "$$(awk '/^\.subckt core /,/^\.ends/' $$cells | md5sum | cut -c1-10)"; \
	    echo; \
	    python3 benches/readout.py table $$run/spec/$(1)/$$corner/post.log || exit 1; \
	  done; } > $(3).new || { rm -f $(3).new; exit 1; }
	mv $(3).new $(3)
endef

sweeps: sweep-slew sweep-pulses sweep-run-fall

sweep-slew: $(addprefix sweep-slew-,$(SWEEP_SLEW_CORNERS))
	$(MAKE) --no-print-directory sweep-slew-record

sweep-pulses: $(addprefix sweep-pulses-,$(SWEEP_PULSES_CORNERS))
	$(MAKE) --no-print-directory sweep-pulses-record

sweep-run-fall: $(addprefix sweep-run-fall-,$(SWEEP_RUN_FALL_CORNERS))
	$(MAKE) --no-print-directory sweep-run-fall-record

# the records alone, from runs already made
sweep-slew-record:
	$(call sweep_record,sweep_slew,$(SWEEP_SLEW_CORNERS),doc/sweep_slew.txt,$(SWEEP_SLEW_TITLE))

sweep-pulses-record:
	$(call sweep_record,sweep_pulses,$(SWEEP_PULSES_CORNERS),doc/sweep_pulses.txt,$(SWEEP_PULSES_TITLE))

sweep-run-fall-record:
	$(call sweep_record,sweep_run_fall,$(SWEEP_RUN_FALL_CORNERS),doc/sweep_run_fall.txt,$(SWEEP_RUN_FALL_TITLE))

# one corner of a sweep; never a file, so it always runs
sweep-slew-%:
	$(call sweep_run,sweep_slew,$*)

sweep-pulses-%:
	$(call sweep_run,sweep_pulses,$*)

sweep-run-fall-%:
	$(call sweep_run,sweep_run_fall,$*)
