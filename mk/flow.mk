# Logic flow target

FLOW_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

.PHONY: flow

# Place and route the logic with the stock flow, then time it at both corners
flow:
	cd $(FLOW_ROOT) && bash flow/run.sh
