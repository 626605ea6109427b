FLOW_DIR := build/flow

.PHONY: flow

flow:
	flow/run.sh $(FLOW_DIR)
