# ============================================================================
#  Makefile    Kokpeak netlists, benches and tests
# ============================================================================
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
NETLIST  := build/netlist
SCHEMS   := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST)/%.spice,$(SCHEMS))
XHOME    := $(CURDIR)/build/xschem-home

# ----------------------------------------------------------------------------
#  Netlists from the schematics
# ----------------------------------------------------------------------------
.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the output is checked here.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST) -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The chain's netlist carries copies of its stages.
$(NETLIST)/tia_chain.spice: $(wildcard xschem/tia_*.sch)

# ----------------------------------------------------------------------------
#  Tests and benches
# ----------------------------------------------------------------------------
BENCHES := ac noise pulse overload dcop dcr_loop stages startup power ranging
JOBS    ?= 2

.PHONY: test sim ladder
test:
	$(PYTHON) -m unittest discover -s tests -v

sim: netlist
	signoff sim signoff/kokpeak.toml $(BENCHES) --corner tt -j $(JOBS)

# Inter-stage ladder solve on the chain netlist, rerun after extraction
CORNER ?= tt
ladder: netlist
	$(PYTHON) scripts/ladder_solve.py $(NETLIST)/tia_chain.spice --corner $(CORNER)
