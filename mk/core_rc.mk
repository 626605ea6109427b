# CORE WITH RESISTANCE
# The core bench at ss_cold on the core extracted with resistance as well as capacitance, outside
# CI. The copy of signoff/core.toml in build/ differs in its parasitics line alone. signoff reads
# a configuration's paths from the folder it runs in, so they are checked from the project's root.
CORE_RC_CONFIG := build/core_rc.toml
CORE_RC_RUN := build/core_rc

.PHONY: core-rc

core-rc: layout
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/core.toml > $(CORE_RC_CONFIG)
	@grep -q '^parasitics = "rc"$$' $(CORE_RC_CONFIG) \
	  || { echo "core-rc: signoff/core.toml has no line parasitics = \"c\""; exit 1; }
	@for path in $$(grep -o -E '"(benches|build|circuits|layout|tests)/[^"]*"' $(CORE_RC_CONFIG) | tr -d '"'); do \
	  [ -e $$path ] || { echo "core-rc: $$path is not found from $$(pwd)"; exit 1; }; \
	done
	@echo "commit $$(git rev-parse --short HEAD)"
	/usr/bin/time -f '%U %S' -o $(CORE_RC_RUN).cpu \
	  signoff sim $(CORE_RC_CONFIG) core --corner ss_cold -j 1 --out $(CORE_RC_RUN)
	@grep -m1 '^\* core' $(CORE_RC_RUN)/spec/core/ss_cold/cells.spice
	@grep -E '^cycles = ' $(CORE_RC_RUN)/spec/core/ss_cold/post.log
	@echo "CPU time $$(awk '{ printf "%.0f", $$1 + $$2 }' $(CORE_RC_RUN).cpu) s"
