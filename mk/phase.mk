# PHASE BENCH
# The ring's schematic alone at tt, ss_cold and ff_hot under ideal freezes, outside CI. The
# phase bench instantiates the ring, not the core, so it never reads the drawn core.
PHASE_CORNERS := tt ss_cold ff_hot
PHASE_NAME := phase
PHASE_RECORD := doc/phase.txt

.PHONY: phase phase-record

phase: $(addprefix phase-,$(PHASE_CORNERS))
	$(MAKE) --no-print-directory phase-record

phase-%:
	@mkdir -p build/sweep_times
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if git status --porcelain -- benches circuits signoff | grep -q .; then \
	  commit="$$commit with uncommitted changes in benches, circuits or signoff"; fi; \
	echo "$$commit" > build/sweep_times/phase_$*.commit
	/usr/bin/time -f '%U %S' -o build/sweep_times/phase_$*.cpu \
	  signoff sim signoff/suislew.toml phase --corner $* --schematic -j 1 --out build/phase_$* \
	  > build/sweep_times/phase_$*.log 2>&1 || { cat build/sweep_times/phase_$*.log; exit 1; }

phase-record:
	@{ echo "# Phase response: the ring's schematic alone under ideal complementary freezes of 383 ps"; \
	  echo "# (60 ps edges) about every 5.37 ns; time lost per freeze, less the freeze, against the"; \
	  echo "# ring phase at which the freeze starts; written by make phase-record"; \
	  for corner in $(PHASE_CORNERS); do \
	    times=build/sweep_times/phase_$$corner; \
	    run=build/phase_$$corner/spec/phase/$$corner; \
	    [ -s $$times.cpu ] && [ -s $$times.commit ] && [ -d $$run ] \
	      || { echo "phase: no CPU time, commit or run for $$corner" >&2; exit 1; }; \
	    echo; \
	    echo "## $$corner"; \
	    echo "# run $(PHASE_NAME)-$$corner"; \
	    echo "# signoff sim signoff/suislew.toml phase --corner $$corner --schematic -j 1 --out build/phase_$$corner"; \
	    echo "# commit $$(cat $$times.commit), $$(awk '{ printf "%.0f", $$1 + $$2 }' $$times.cpu) s CPU"; \
	    echo; \
	    grep -q '^run_on_spread_ps = ' $$run/post.log \
	      || { echo "phase: no phase response in $$run/post.log" >&2; exit 1; }; \
	    tail -n 7 $$run/post.log; \
	  done; } > $(PHASE_RECORD).new || { rm -f $(PHASE_RECORD).new; exit 1; }
	mv $(PHASE_RECORD).new $(PHASE_RECORD)
