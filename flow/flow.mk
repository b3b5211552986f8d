PYTHON   ?= python3
FLOW_OUT ?= build/flow

.PHONY: flow

# LOGIC FLOW
flow:
	flow/run.sh $(FLOW_OUT)
	$(PYTHON) flow/report.py $(FLOW_OUT)
