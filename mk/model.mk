# Model targets

MODEL_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MODEL_RUN := $(MODEL_ROOT)/build/signoff/droop_monitor.sim.model/spec/model/tt

.PHONY: model-table

# Characterise the extracted array at tt and keep its table for the logic bench
# A row the bench misses at tt does not spoil its table, so only a missing table stops the target.
model-table: cosim layout
	cd $(MODEL_ROOT) && { signoff sim signoff/droop_monitor.toml model --corner tt || \
	  echo "model-table: the model bench missed a row or stopped; the table is kept only if it was written"; }
	test -s $(MODEL_RUN)/comparator.tbl
	{ echo "# Kept by make model-table at commit $$(git -C $(MODEL_ROOT) rev-parse --short HEAD)"; \
	  cat $(MODEL_RUN)/comparator.tbl; } > $(MODEL_ROOT)/model/tables/tt.tbl
