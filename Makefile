# ============================================================================
# Makefile   cicada-rx netlists, tests and signoff
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# xschem's switch for a top-level .subckt is top_is_subckt. Its lvs_netlist
# gives one too, but drops the junction areas of the PDK's transistors.
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
CELLS    := $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sym),$(cell)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout plots test signoff check views crossings linearity datasheet binning channel clean
.DELETE_ON_ERROR:

all: netlists layout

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
# Layout
# ----------------------------------------------------------------------------

# Every drawn cell has its own script, layout/CELL.tcl, run in a folder of its
# own. The folder is emptied first, because Magic reuses stale device cells
# that it finds there and writes a corrupt GDS. A script exits non-zero on any
# Tcl error and writes CELL.gds in its folder, which is moved up beside the
# others.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
DRAWN := $(foreach cell,$(DRAWN),$(if $(wildcard xschem/$(cell).sch spice/$(cell).spice),$(cell)))

LEAVES := cicada_core mode_driver cicada_load bias_iso

layout: $(DRAWN:%=build/layout/%.gds) build/layout/cicada_macro.lef

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl) $(MAGICRC)
	rm -rf build/layout/$* build/layout/$*.lef
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -E '^[a-z_]+ (area|size) ' build/layout/$*/magic.log || true
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no layout for $*" >&2; exit 1; }
	mv build/layout/$*/$*.gds $@
	[ ! -f build/layout/$*/$*.lef ] || mv build/layout/$*/$*.lef build/layout/$*.lef

# The macro is placed from its leaves' GDS and writes its LEF beside its GDS.
build/layout/cicada_macro.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/cicada_macro.lef: build/layout/cicada_macro.gds
	@test -s $@ || { echo "magic wrote no LEF for cicada_macro" >&2; exit 1; }

plots: build/layout/cicada_core.gds build/layout/cicada_macro.gds
	$(PYTHON_EXE) doc/plot_layout.py build/layout/cicada_core.gds doc/plots/cicada_core.png
	$(PYTHON_EXE) doc/plot_layout.py build/layout/cicada_macro.gds doc/plots/cicada_macro.png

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

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# The macro's LEF from make layout, its blackbox, its xschem symbol and the
# Touchstone views that the model_noise bench wrote in the last make signoff,
# four modes at each corner. The blackbox's pins must be the LEF's and the
# symbol's, every view must hold its noise block, and the macro must be at
# most 1.2 times its leaves by the area figures of the same sign-off.
VIEWS_LEF    := build/layout/cicada_macro.lef
VIEWS_SYMBOL := xschem/cicada_macro.sym
VIEWS_RUN    := build/signoff/cicada

views: layout
	rm -rf build/views
	@test -s $(VIEWS_LEF) || { echo "views: $(VIEWS_LEF) was not written by make layout" >&2; exit 1; }
	python3 -m views.pins views/cicada_macro.sv $(VIEWS_LEF) $(VIEWS_SYMBOL)
	python3 -m views.area build/signoff
	python3 -m views.gather signoff/cicada.toml $(VIEWS_RUN) build/views
	cp $(VIEWS_LEF) views/cicada_macro.sv $(VIEWS_SYMBOL) build/views/

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# The benches on the extracted core at the crossing corners
crossings: all
	signoff run crossings/cicada_crossings.toml

# Transient linearity of the extracted macro at the four sign-off corners,
# one simulation at a time
linearity: all
	signoff run -j 1 linearity/cicada_linearity.toml
	python3 -m linearity.record compare build/signoff/cicada_linearity/spec/values.csv

# Datasheet sweeps and edge runs on the extracted core, then its plots. The
# plots also read the model bench of make signoff and the runs of make
# linearity.
datasheet: all
	signoff run datasheet/cicada_datasheet.toml
	python3 doc/plot_datasheet.py

# One plain ngspice run of a record deck: deck, folder, corner library,
# start-up line, extra lines for corner.lib
define record_run
	mkdir -p $(2); \
	printf '%s\n' ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(3)" $(5) > $(2)/corner.lib; \
	echo "$(4)" > $(2)/.spiceinit; cp $(1) $(2)/; \
	(cd $(2) && ngspice -b $(notdir $(1)) > run.log 2>&1) || { cat $(2)/run.log; exit 1; }; \
	printf '%-22s %s\n' "$(2)" "$$(grep -E '^[a-z_]+ = ' $(2)/run.log | tr '\n' ' ')"
endef

# M1 as one device and as its extracted fingers, with and without the
# binning by finger width that signoff sets
binning:
	@for behaviour in hsa plain; do for corner in tt ss ff; do \
	    init=""; [ $$behaviour = hsa ] && init="set ngbehavior=hsa"; \
	    $(call record_run,benches/finger_binning.sp,build/binning/$$behaviour-$$corner,$$corner,$$init,); \
	done; done

# Series resistance of the MOS bank at the four sign-off corners
channel:
	@for corner in tt:tt:27:1.8 ss_hot:ss:85:1.62 ss_cold:ss:-20:1.62 ff_cold:ff:-20:1.98; do \
	    set -- $$(echo $$corner | tr : ' '); \
	    $(call record_run,benches/bank_channel.sp,build/channel/$$1,$$2,set ngbehavior=hsa,".temp $$3" ".param vdd = $$4"); \
	done

clean:
	rm -rf build
