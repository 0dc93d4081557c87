# Comparator array layout targets

PDK_ROOT ?= /opt/pdk
LAYOUT_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LAYOUT_KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

# Draw the array into build/gds and its picture into doc/blocks
# The kit's PCell library writes and deletes a file of fixed name in TMPDIR, so each
# KLayout run gets a folder of its own and concurrent builds never share it.
layout:
	cd $(LAYOUT_ROOT) && scratch=$$(mktemp -d) && \
	  { TMPDIR=$$scratch KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) klayout -zz -r layout/comparator_array.py; \
	    status=$$?; rm -rf $$scratch; exit $$status; }
