# Droop monitor build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= droop
CORNER ?= tt

include mk/logic.mk

PIP := $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check
FIGURE_RUN ?= build/signoff/droop_monitor

.PHONY: all setup stimulus test pytest signoff sim ci crossings figures clean

all: cosim

# Install the Python packages that the scripts import
setup:
	$(PIP) pytest numpy
	$(PYTHON) -c "import klayout.db" 2> /dev/null || $(PIP) klayout

# Regenerate the bench inputs that scripts write
stimulus:
	$(PYTHON) benches/dispersion_steps.py
	$(PYTHON) benches/counter_readout.py

# Unit tests of the measurement code and the logic
test: pytest logic-test reset-test

pytest:
	$(PYTHON) -m pytest -p no:cacheprovider tests

# Full sign-off of every configuration
# The configurations run side by side, since the drawn blocks' runs are short beside the
# droop monitor's, and each prints its log when all have ended.
signoff: cosim layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/logs/$$name.log"; \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || { echo "signoff: $$config failed" >&2; failed=1; }; \
	done; \
	exit $$failed

# One bench at one corner while designing
sim: cosim layout
	signoff sim signoff/droop_monitor.toml $(BENCH) --corner $(CORNER)

# Everything CI runs
ci: test signoff

# Draw the datasheet's figures from a sign-off run, named on each figure
figures:
	$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PIP) matplotlib
	$(PYTHON) doc/figures.py $(FIGURE_RUN) --label "$(FIGURE_LABEL)"

clean:
	rm -rf build
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk
