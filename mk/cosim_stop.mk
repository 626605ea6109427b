# COSIMULATION STOP
COSIM_STOP_CASES := 10p:340p 10p:345p 10p:350p 10p:355p 10p:347.5p 10p:352.5p 10p:357.5p \
	20p:340p 20p:350p 20p:352.5p
COSIM_STOP_CORNERS := tt ss_cold ff_hot

.PHONY: cosim-stop
cosim-stop: cosim
	@mkdir -p build/cosim_stop
	@for corner in $(COSIM_STOP_CORNERS); do for case in $(COSIM_STOP_CASES); do \
	  echo "$$corner $${case%%:*} $${case##*:}"; done; done | xargs -P 2 -L 1 sh -c \
	  'signoff sim signoff/suislew.toml cosim_stop --corner $$0 --at step=$$1 --at cosim_delay=$$2 \
	     --out build/cosim_stop/$$0-$$1-$$2 > build/cosim_stop/$$0-$$1-$$2.txt 2>&1; true'
	@{ echo "# make cosim-stop: benches/cosim_stop.sp to 700 ns, commit $$(git rev-parse --short HEAD)"; \
	  printf '%-8s %-5s %-8s %-10s %s\n' corner step delay reached_ns result; \
	  for corner in $(COSIM_STOP_CORNERS); do for case in $(COSIM_STOP_CASES); do \
	    step=$${case%%:*}; delay=$${case##*:}; \
	    log=$$(ls build/cosim_stop/$$corner-$$step-$$delay/spec/cosim_stop/*/run.log 2>/dev/null | head -n 1); \
	    reached=$$(grep -h -m 1 '^reached = ' $$log 2>/dev/null | awk '{print $$3+0}'); \
	    if [ -z "$$reached" ]; then result="no result"; \
	    elif grep -q 'Timestep too small' $$log; then result="timestep too small"; \
	    else result="ran through"; fi; \
	    printf '%-8s %-5s %-8s %-10s %s\n' $$corner $$step $$delay "$${reached:--}" "$$result"; \
	  done; done; } > doc/cosim_stop.txt
	@cat doc/cosim_stop.txt
