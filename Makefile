# ------------------------------------------------------------------
#  Makefile   netlists, sizing, tests and sign-off of powtank
# ------------------------------------------------------------------

export PDK      ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pa_buffer pa_predriver pa_driver_final pa_switch pa_cascode_bias pa_network
NETLISTS := $(CELLS:%=build/netlist/%.spice)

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

.PHONY: all netlists size test signoff pa clean

all: netlists

# ------------------------------------------------------------------
#  Leaf netlists from the xschem sources
# ------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the text is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(@D) $<
	@if grep -n "IS MISSING" $@; then rm -f $@; echo "$@: missing symbols" >&2; exit 1; fi
	@grep -q "^\.subckt $*\b" $@ || { rm -f $@; echo "$@: no .subckt $*" >&2; exit 1; }

# ------------------------------------------------------------------
#  Sizing, tests and sign-off
# ------------------------------------------------------------------

size: netlists
	$(PYTHON) -m powtank.size --vdd $(VDD) --f $(F) --pout $(POUT) --q $(Q) \
	    --wmin $(WMIN) --wmax $(WMAX) --steps $(STEPS) --ratios $(RATIOS) \
	    --cascode $(CASCODE) --jobs $(JOBS)

test: netlists
	$(PYTHON) -m pytest -q tests

pa: netlists
	signoff sim signoff/powtank.toml pa --corner tt

signoff: netlists
	signoff run signoff/powtank.toml

clean:
	rm -rf build
