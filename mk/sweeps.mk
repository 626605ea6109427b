# SWEEPS
SWEEP_CONFIG := signoff/suislew.toml
SWEEP_SLEW_CORNERS := tt ss_cold ff_hot
SWEEP_PULSES_CORNERS := tt ss_cold ff_hot
SWEEP_RUN_FALL_CORNERS := ss_cold ff_hot

# written as signoff names the run folders (tt_scale_0.9)
SWEEP_SLEW_SCALES := 0.86 0.87 0.88 0.89 0.9 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.0 \
                     1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.1 1.11 1.12 1.13 1.14
SWEEP_SLEW_JOBS := 4
SWEEP_SLEW_FIT := --from 20n --fit-from 120n --to 420n --period 2.3n
SWEEP_SLEW_TREAD := 2
SWEEP_SLEW_NAME := sweep-ratio
SWEEP_PULSES_NAME := sweep-pulses-4
SWEEP_RUN_FALL_NAME := sweep-run-fall-2
SWEEP_PULSES_TITLE := Pulse sweep: core count in 500 ns under 200 ps ground pulses in 0.05 V steps, one per stimulus edge; the trip moves it by 3 or more
SWEEP_RUN_FALL_TITLE := Run-fall sweep: whole monitor, run falls at 30 moments across one ring period; every read N or N + 1 and equal to its clock pin count

sweep_empty :=
sweep_comma := ,
sweep_slew_list := $(subst $(sweep_empty) $(sweep_empty),$(sweep_comma),$(strip $(SWEEP_SLEW_SCALES)))

.PHONY: sweeps sweep-slew sweep-pulses sweep-run-fall sweep-slew-record sweep-pulses-record sweep-run-fall-record

# sweep_run BENCH CORNER [ARGUMENTS]
# The commit and the state of the tree are taken when the run starts.
define sweep_run
	@mkdir -p build/sweep_times
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if git status --porcelain -- benches circuits layout signoff | grep -q .; then \
	  commit="$$commit with uncommitted changes in benches, circuits, layout or signoff"; fi; \
	echo "$$commit" > build/sweep_times/$(1)_$(2).commit
	/usr/bin/time -f '%U %S %e' -o build/sweep_times/$(1)_$(2).cpu \
	  signoff sim $(SWEEP_CONFIG) $(1) --corner $(2) $(3) --out build/$(1)_$(2) \
	  > build/sweep_times/$(1)_$(2).log 2>&1; \
	  status=$$?; cat build/sweep_times/$(1)_$(2).log; exit $$status
endef

# sweep_record BENCH CORNERS RECORD TITLE RUN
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
	    echo "# run $(5)-$$corner"; \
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
# The slew sweep runs one point a run, SWEEP_SLEW_JOBS at a time, and its record fits the ring
# rate of every point from the clock waveforms themselves.
sweep-slew-record:
	@{ echo "# Slew sweep: ring rate fitted from 120 to 420 ns as a ratio to the stimulus rate, and core count in"; \
	  echo "# the 400 ns window, from 86 to 114 % slew (5 pF / s on the pad); no tread wider than $(SWEEP_SLEW_TREAD) %"; \
	  echo "# written by make sweep-slew-record from the runs below"; \
	  for corner in $(SWEEP_SLEW_CORNERS); do \
	    run=build/sweep_slew_$$corner; \
	    times=build/sweep_times/sweep_slew_$$corner; \
	    cells=$$run/spec/sweep_slew/$${corner}_scale_1.0/cells.spice; \
	    [ -s $$times.cpu ] && [ -s $$times.commit ] && [ -s $$cells ] \
	      || { echo "sweep_slew: no CPU time, commit or cells for $$corner" >&2; exit 1; }; \
	    core=$$(grep -m1 '^\* core' $$cells | sed 's/^\* //'); \
	    echo; \
	    echo "## $$corner"; \
	    echo "# run $(SWEEP_SLEW_NAME)-$$corner"; \
	    echo "# signoff sim $(SWEEP_CONFIG) sweep_slew --corner $$corner -j $(SWEEP_SLEW_JOBS) --at scale=<the 29 points> --out $$run"; \
	    echo "# commit $$(cat $$times.commit), $$(awk '{ printf "%.0f", $$1 + $$2 }' $$times.cpu) s CPU," \
	         "$$(awk '{ printf "%.0f", $$3 }' $$times.cpu) s wall"; \
	    echo "# $${core:-core schematic}, core netlist md5" \
	         "$$(awk '/^\.subckt core /,/^\.ends/' $$cells | md5sum | cut -c1-10)"; \
	    echo; \
	    points=; for scale in $(SWEEP_SLEW_SCALES); do \
	      points="$$points $$(awk "BEGIN { print $$scale * 100 }")=$$run/spec/sweep_slew/$${corner}_scale_$$scale/clk.txt"; \
	    done; \
	    python3 benches/ratio.py sweep --quantity 'slew (%)' --limit $(SWEEP_SLEW_TREAD) \
	      $(SWEEP_SLEW_FIT) --vdd $$(grep -m1 '^\.param vdd=' $$run/spec/sweep_slew/$${corner}_scale_1.0/run.sp | cut -d= -f2) \
	      $$points || exit 1; \
	  done; } > doc/sweep_slew.txt.new || { rm -f doc/sweep_slew.txt.new; exit 1; }
	mv doc/sweep_slew.txt.new doc/sweep_slew.txt
	@awk '/^## / { corner = $$2 } /^widest_tread/ { print corner ": " $$0 }' doc/sweep_slew.txt

sweep-pulses-record:
	$(call sweep_record,sweep_pulses,$(SWEEP_PULSES_CORNERS),doc/sweep_pulses.txt,$(SWEEP_PULSES_TITLE),$(SWEEP_PULSES_NAME))

sweep-run-fall-record:
	$(call sweep_record,sweep_run_fall,$(SWEEP_RUN_FALL_CORNERS),doc/sweep_run_fall.txt,$(SWEEP_RUN_FALL_TITLE),$(SWEEP_RUN_FALL_NAME))

# one corner of a sweep; never a file, so it always runs
# The slew sweep runs on the extracted core, so the core is drawn again when its sources change.
sweep-slew-%: layout
	$(call sweep_run,sweep_slew,$*,-j $(SWEEP_SLEW_JOBS) --at scale=$(sweep_slew_list))

sweep-pulses-%:
	$(call sweep_run,sweep_pulses,$*)

sweep-run-fall-%:
	$(call sweep_run,sweep_run_fall,$*)
