# Droop logic targets

LOGIC_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_RTL := $(LOGIC_ROOT)/rtl/droop_logic.sv
COSIM_WRAPPER := $(LOGIC_ROOT)/benches/cosim/droop_logic_cosim.v
COSIM_VVP := $(LOGIC_ROOT)/build/cosim/droop_logic.vvp
LOGIC_TABLE ?= $(LOGIC_ROOT)/model/tables/tt.tbl

.PHONY: logic-test reset-test cosim cosim-smoke

# Run the self-checking testbench around the model and require no failure
logic-test:
	env -u SIGNOFF_DIR bash $(LOGIC_ROOT)/tb/logic_test.sh +table=$(LOGIC_TABLE)
	grep -qx 'failures = 0' $(LOGIC_ROOT)/build/logic/droop_logic_tb.log

# Run the reset test and require every sampled output bit to be known
reset-test:
	env -u SIGNOFF_DIR bash $(LOGIC_ROOT)/tb/reset_test.sh
	grep -qx 'unknown_outputs = 0' $(LOGIC_ROOT)/build/logic/reset_test.log

# Build the logic for ngspice d_cosim
cosim: $(COSIM_VVP)

# The wrapper comes first so that its timescale carries over to the logic.
$(COSIM_VVP): $(COSIM_WRAPPER) $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s droop_logic_cosim -o $@ $(COSIM_WRAPPER) $(LOGIC_RTL)

# Run the ngspice smoke deck
cosim-smoke:
	$(LOGIC_ROOT)/tb/cosim_smoke.sh
