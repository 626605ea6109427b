# STIMULUS PERIOD
PERIOD_COMMAND := signoff sim signoff/suislew.toml period --corner ss_cold --out build/period
PERIOD_LOG := build/period/spec/period/ss_cold/run.log

.PHONY: period
period:
	$(PERIOD_COMMAND)
	grep -Eq '^period = [0-9.eE+-]+$$' $(PERIOD_LOG)
	{ echo "# $(PERIOD_COMMAND), run $(dir $(PERIOD_LOG))"; \
	  grep -E '^[a-z_0-9]+ = [0-9.eE+-]+$$' $(PERIOD_LOG); } > doc/period.txt.new
	mv doc/period.txt.new doc/period.txt
