# Layout targets

LAYOUT_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LAYOUT_BLOCKS := comparator_array ladder divider input_mux

.PHONY: layout $(addprefix layout-,$(LAYOUT_BLOCKS))

# Draw every block into build/gds and its picture into doc/blocks
layout: $(addprefix layout-,$(LAYOUT_BLOCKS))

# The kit's PCell library writes and deletes a file of fixed name in TMPDIR, so each
# KLayout run gets a folder of its own and concurrent builds never share it.
$(addprefix layout-,$(LAYOUT_BLOCKS)): layout-%:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	cd $(LAYOUT_ROOT) && scratch=$$(mktemp -d) && \
	  { TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py; \
	    status=$$?; rm -rf $$scratch; exit $$status; }
