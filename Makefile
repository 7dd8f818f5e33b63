# ============================================================================
# Makefile   cicada-rx netlists, tests and signoff
# ============================================================================

PDK_ROOT ?= /opt/pdk

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# xschem's switch for a top-level .subckt is top_is_subckt. Its lvs_netlist
# gives one too, but drops the junction areas of the PDK's transistors.
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
CELLS    := $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sym),$(cell)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test signoff check clean
.DELETE_ON_ERROR:

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the old one is removed
# first and an empty or missing result fails.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

test:
	python3 -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	cat signoff/pending; exit $$status

check:
	$(MAKE) all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build
