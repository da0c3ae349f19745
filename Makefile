# ===========================================================================
# Makefile  Build, test and sign off apuring
# ===========================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH     := tclsh
SIGNOFF   := signoff

LIBRARY   := $(wildcard lib/apuring/*.tcl)
CONFIGS   := signoff/apuring.toml

# Run a recipe and print how long it took
timed = ( start=$$(date +%s); $(2); status=$$?; \
	echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status )

.PHONY: all layout netlists benches test signoff check pending clean

all: layout netlists benches signoff

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: build/layout/.stamp

build/layout/.stamp: $(LIBRARY) layout/instances.tcl layout/signoff_cells.tcl
	@mkdir -p build/layout
	@$(call timed,layout,$(MAGIC) layout/signoff_cells.tcl < /dev/null > build/layout/magic.out 2>&1 || { cat build/layout/magic.out; false; })
	@touch $@

# ---------------------------------------------------------------------------
# Schematics and benches
# ---------------------------------------------------------------------------

include xschem/netlist.mk

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	@$(call timed,test,$(TCLSH) tests/all.tcl)

signoff: layout netlists benches
	@for config in $(CONFIGS); do \
		$(call timed,signoff $$config,$(SIGNOFF) run $$config) || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending | sed 's/^/  /'

check:
	@$(call timed,build,$(MAKE) --no-print-directory layout netlists benches)
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
