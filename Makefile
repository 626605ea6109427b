SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build unit test signoff function crossings crossings-record clean

all: build

include mk/*.mk

# BUILD
build: cosim

# OWN TESTS
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# SIGN-OFF
# Every configuration runs whole. OPEN is the expected verdict while signoff/pending has rows.
signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# The CPU time of every ngspice run is sampled while the sign-off runs and tabled in
# build/runtime.md (scripts/runtime.py); a missing sample fails the test.
test: build unit logic
	@start=$$(date +%s); mkdir -p build/signoff; \
	python3 scripts/runtime.py watch build/signoff --out build/cpu.tsv & watcher=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	kill $$watcher; wait $$watcher; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU time of every run"; \
	{ for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); echo "### $$name"; echo; \
	    python3 scripts/runtime.py table build/signoff/$$name --cpu build/cpu.tsv || exit 1; echo; \
	  done; } > build/runtime.md || status=1; \
	cat build/runtime.md; \
	echo "== sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# MAIN JOB
# The whole circuit with the sequencer at tt on 1.0 nH, one point: every parameter of the
# function rows is given, so that no other row's point runs. The three counts and the verdicts
# are the last lines.
FUNCTION_POINT := --at lb=1n --at slew_scale=1 --at slew_range=0 --at slew_only=0

function: build
	rm -rf build/function
	signoff sim signoff/suislew.toml function --corner tt $(FUNCTION_POINT) -j 1 --out build/function
	@logs=$$(ls build/function/spec/function/*/post.log 2>/dev/null); \
	[ $$(echo "$$logs" | wc -w) = 1 ] || { echo "function: expected one run, found: $$logs"; exit 1; }; \
	grep -E '^(idle|slew|ground|invalid|fail_slew|fail_ground|correct) = ' $$logs

clean:
	rm -rf build

# CORNER CROSSINGS
# Slow and cold at the high supply, fast and hot at the low supply, outside CI. Every bench at
# every crossing is its own target, so `make -j3 crossings` runs three at a time. The trip bench
# is the drawn core's own (signoff/core.toml); the others are the monitor's.
# crossings-record copies the figures from the runs' post-script logs (cycles.py, ring cycles at
# the first flip-flop's clock pin) into doc/crossings.txt, with the core that each run simulated.
# A bench also runs the points of rows held at one corner (the trip centre), so the record reads
# the corner's own point alone.
CROSSINGS := ss_cold:1.98 ff_hot:1.62
CROSSING_BENCHES := pulses slew trip
CROSSINGS_NAME := crossings-extracted
crossing_points := $(subst :,-,$(CROSSINGS))
crossing_runs := $(foreach point,$(crossing_points),$(addsuffix -$(point),$(addprefix crossing-,$(CROSSING_BENCHES))))

crossings: $(crossing_runs)
	$(MAKE) --no-print-directory crossings-record

# crossing-BENCH-CORNER-VOLTS; never a file, so it always runs
# signoff sim exits 1 when a row is missed, and a miss at a crossing is a result to record, so
# only a run that leaves no post log stops here.
crossing-%: layout
	@mkdir -p build/crossings
	@set -- $(subst -, ,$*); bench=$$1; corner=$$2; volts=$$3; run=build/crossings/$*; \
	config=signoff/suislew.toml; supplies="--at vdd=$$volts"; \
	case $$bench in \
	  trip) config=signoff/core.toml ;; \
	  slew) supplies="$$supplies --at vddb=$$volts" ;; \
	esac; \
	command="signoff sim $$config $$bench --corner $$corner $$supplies --samples 0 -j 1 --out $$run"; \
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	if git status --porcelain -- benches circuits layout signoff | grep -q .; then \
	  commit="$$commit with uncommitted changes in benches, circuits, layout or signoff"; fi; \
	echo "$$commit" > $$run.commit; echo "$$command" > $$run.command; \
	echo "$$command"; rm -rf $$run; \
	/usr/bin/time -f '%U %S' -o $$run.cpu $$command > $$run.log 2>&1; \
	ls $$run/spec/$$bench/*/post.log > /dev/null 2>&1 || { tail -n 20 $$run.log; exit 1; }; \
	grep '^row ' $$run.log || true

crossings-record:
	@{ echo "# Corner crossings: ring cycles at the first flip-flop's clock pin, slow and cold at the high supply"; \
	  echo "# and fast and hot at the low supply; run $(CROSSINGS_NAME), written by make crossings-record"; \
	  for point in $(crossing_points); do \
	    for bench in $(CROSSING_BENCHES); do \
	      set -- $$(echo $$point | tr - ' '); corner=$$1; volts=$$2; run=build/crossings/$$bench-$$point; \
	      point_dir=$$(ls -d $$run/spec/$$bench/$${corner}_vdd_$$volts $$run/spec/$$bench/$${corner}_vdd_$${volts}_vddb_$$volts 2>/dev/null); \
	      logs=$$(for dir in $$point_dir; do ls $$dir/post.log; done 2>/dev/null); \
	      cells=$$(for dir in $$point_dir; do ls $$dir/cells.spice; done 2>/dev/null); \
	      [ $$(echo $$logs | wc -w) = 1 ] && [ $$(echo $$cells | wc -w) = 1 ] \
	        && [ -s $$run.cpu ] && [ -s $$run.commit ] && [ -s $$run.command ] \
	        || { echo "crossings: no single post log, cells, CPU time or commit in $$run" >&2; exit 1; }; \
	      core=$$(grep -m1 '^\* core' $$cells | sed 's/^\* //'); \
	      echo; \
	      echo "## $$bench at $$corner with every supply at $$volts V"; \
	      echo "# $$(cat $$run.command)"; \
	      echo "# commit $$(cat $$run.commit), $$(awk 'END { printf "%.0f", $$1 + $$2 }' $$run.cpu) s CPU"; \
	      echo "# $${core:-core schematic}"; \
	      grep '^row ' $$run.log | grep -F " at $$corner vdd=$$volts" | sed 's/^/# /'; \
	      grep -h -E '^(count_[a-z0-9]+|idle|drop|step|spread|shift_low|shift_high) = ' $$logs \
	        || { echo "crossings: no figures in $$logs" >&2; exit 1; }; \
	    done; \
	  done; } > doc/crossings.txt.new || { rm -f doc/crossings.txt.new; exit 1; }
	mv doc/crossings.txt.new doc/crossings.txt
