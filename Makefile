# suislew: build, own tests, sign-off
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build unit test signoff function crossings clean

all: build

include mk/*.mk

# BUILD
build: cosim $(LOGIC_DIR)/sequencer_tb.vvp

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

test: build unit logic
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# MAIN JOB
# The whole circuit with the sequencer at tt on 1.0 nH: three counts and the verdicts.
function: build
	signoff sim signoff/suislew.toml function --corner tt --at lb=1n --out build/function

clean:
	rm -rf build
