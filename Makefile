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
# Slow and cold at the high supply, fast and hot at the low supply, outside CI.
# crossings-record copies the figures from the runs' post-script logs (cycles.py, ring cycles at
# the first flip-flop's clock pin) into doc/crossings.txt.
CROSSINGS := ss_cold:1.98 ff_hot:1.62
CROSSING_BENCHES := pulses slew

crossings: build
	@mkdir -p build/crossings
	@for pair in $(CROSSINGS); do \
	  corner=$${pair%%:*}; volts=$${pair##*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    supplies="--at vdd=$$volts"; [ $$bench = pulses ] || supplies="$$supplies --at vddb=$$volts"; \
	    signoff sim signoff/suislew.toml $$bench --corner $$corner $$supplies --samples 0 -j 1 \
	      --out build/crossings/$$bench-$$corner-$$volts > build/crossings/$$bench-$$corner-$$volts.txt 2>&1; \
	  done; \
	done
	$(MAKE) --no-print-directory crossings-record

crossings-record:
	@rm -f doc/crossings.txt.new
	@for pair in $(CROSSINGS); do \
	  corner=$${pair%%:*}; volts=$${pair##*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    run=build/crossings/$$bench-$$corner-$$volts; \
	    { echo "# $$bench at $$corner with every supply at $$volts V, schematic, run $$run (written by make crossings-record)"; \
	      grep -h -E '^(count_[a-z0-9]+|idle|drop|step|spread|shift_low|shift_high) = ' $$run/spec/$$bench/*/post.log; \
	    } >> doc/crossings.txt.new || exit 1; \
	  done; \
	done
	mv doc/crossings.txt.new doc/crossings.txt
