# Model targets

MODEL_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MODEL_RUN := $(MODEL_ROOT)/build/signoff/droop_monitor.sim.model/spec/model/tt

.PHONY: model-table

# Characterise the extracted array at tt and keep its table for the logic bench
model-table: cosim layout
	cd $(MODEL_ROOT) && signoff sim signoff/droop_monitor.toml model --corner tt
	{ echo "# Kept by make model-table at commit $$(git -C $(MODEL_ROOT) rev-parse --short HEAD)"; \
	  cat $(MODEL_RUN)/comparator.tbl; } > $(MODEL_ROOT)/model/tables/tt.tbl
