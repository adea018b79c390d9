# ------------------------------------------------------------------
#  Makefile   netlists, sizing, tests and sign-off of powtank
# ------------------------------------------------------------------

export PDK      ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2

PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := pa_buffer pa_predriver pa_driver_final pa_switch pa_cascode_bias pa_network
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/pa_core.spice
CORE     := pa_driver_final pa_switch pa_cascode_bias
LVS      := $(CORE:%=build/lvs/%.spice) build/lvs/pa_core.spice

VDD     ?= 1.2
F       ?= 2.44e9
POUT    ?= 11.2m
Q       ?= 10
WMIN    ?= 300u
WMAX    ?= 700u
STEPS   ?= 5
RATIOS  ?= 1.4 1.66 2 2.4 2.9
CASCODE ?= 4/5 5/6 6/7
JOBS    ?= 2
CORNER  ?= tt

.PHONY: all netlists layout picture size search crossings plots test signoff pa model clean

all: netlists

# ------------------------------------------------------------------
#  Leaf netlists from the xschem sources
# ------------------------------------------------------------------

netlists: $(NETLISTS) $(LVS)

# xschem exits 0 even when a symbol is missing, so the text is checked.
define xschem_netlist
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory$(1)' -o $(@D) $<
	@if grep -n "IS MISSING" $@; then rm -f $@; echo "$@: missing symbols" >&2; exit 1; fi
	@grep -q "^\.subckt $*\b" $@ || { rm -f $@; echo "$@: no .subckt $*" >&2; exit 1; }
endef

build/netlist/%.spice: xschem/%.sch
	$(call xschem_netlist,)

# LVS netlists of the drawn core's cells. LVS refuses ideal elements, so
# the strap loads of pa_switch carry lvs_ignore and are left out here.
build/lvs/%.spice: xschem/%.sch
	$(call xschem_netlist,; set lvs_ignore 1)

# the drawn core's schematic: its own level and its three cells
build/netlist/pa_core.spice: spice/pa_core.spice $(CORE:%=build/netlist/%.spice)
	cat $^ > $@

build/lvs/pa_core.spice: spice/pa_core.spice $(CORE:%=build/lvs/%.spice)
	cat $^ > $@

# ------------------------------------------------------------------
#  Layout of the drawn core
# ------------------------------------------------------------------

layout: build/layout/pa_core.gds

# Magic exits 0 after a Tcl error, so its log and its GDS are checked.
# Magic leaves EXTBlock off the rppd, which the second step adds.
build/layout/pa_core.gds: layout/pa_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/pa_core_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pa_core.tcl \
	    > magic.log 2>&1 < /dev/null
	@if grep -n "Error" $(@D)/magic.log; then echo "$(@D)/magic.log: Magic failed" >&2; exit 1; fi
	@test -s $(@D)/pa_core_magic.gds || { echo "$(@D): Magic wrote no GDS" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(@D)/pa_core_magic.gds $@

picture: doc/pa_core_layout.png

doc/pa_core_layout.png: build/layout/pa_core.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# ------------------------------------------------------------------
#  Sizing, tests and sign-off
# ------------------------------------------------------------------

size: netlists
	$(PYTHON) -m powtank.size --vdd $(VDD) --f $(F) --pout $(POUT) --q $(Q) \
	    --wmin $(WMIN) --wmax $(WMAX) --steps $(STEPS) --ratios $(RATIOS) \
	    --cascode $(CASCODE) --jobs $(JOBS)

# Analyses outside CI and sign-off; both write a small CSV into doc/.
# The search runs the whole IP on schematics, about 35 minutes on 6 cores.
search: netlists
	$(PYTHON) -m powtank.search --workers 6

crossings: netlists layout
	$(PYTHON) -m powtank.crossings

# datasheet plots: reruns the pa bench at tt, ss_hot and ff_cold and the model bench
# over the corners, supply and temperature, about 25 minutes
plots: netlists layout
	$(PYTHON) -m powtank.plots waves model
	$(PYTHON) -m powtank.plots waves packet --corner ss_hot

test: netlists
	$(PYTHON) -m pytest -q tests

pa: netlists layout
	signoff sim signoff/powtank.toml pa --corner tt --samples 0

# the model against the whole-IP transient at one corner, about 4 minutes
model: netlists layout
	signoff sim signoff/powtank.toml model --corner $(CORNER)

signoff: netlists layout
	signoff run signoff/powtank.toml

clean:
	rm -rf build
