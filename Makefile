# Droop monitor build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= droop
CORNER ?= tt

include mk/logic.mk

.PHONY: all stimulus test pytest signoff sim ci crossings clean

all: cosim

# Regenerate the bench inputs that scripts write
stimulus:
	$(PYTHON) benches/dispersion_steps.py
	$(PYTHON) benches/triangle_readout.py

# Unit tests of the measurement code and the logic
test: pytest logic-test reset-test

pytest:
	$(PYTHON) -m pytest -p no:cacheprovider tests

# Full sign-off of every configuration
signoff: cosim layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# One bench at one corner while designing
sim: cosim
	signoff sim signoff/droop_monitor.toml $(BENCH) --corner $(CORNER)

# Everything CI runs
ci: test signoff

clean:
	rm -rf build
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk
