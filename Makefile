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
#  Layout of the drawn core
# ----------------------------------------------------------------------------
LAYOUT  := build/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LYP     := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

.PHONY: layout layout-png
layout: $(LAYOUT)/tia_chain.gds

# Magic exits 0 after a failed script too, so the GDS is checked here.
$(LAYOUT)/tia_chain.gds: layout/tia_chain.tcl
	@mkdir -p $(LAYOUT)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT)/tia_chain.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see $(LAYOUT)/tia_chain.log"; exit 1; }

# klayout runs scripts from files only, so the snapshot's is written beside the GDS.
layout-png: $(LAYOUT)/tia_chain.gds
	@printf '%s\n' 'import pya' 'view = pya.LayoutView()' 'view.load_layout(gds, 0)' \
	    'view.load_layer_props(lyp)' 'view.max_hier()' 'view.zoom_fit()' \
	    'view.save_image(png, 1200, 170)' > $(LAYOUT)/snapshot.py
	klayout -zz -r $(LAYOUT)/snapshot.py -rd gds=$< -rd lyp=$(LYP) -rd png=doc/tia_chain_layout.png

# ----------------------------------------------------------------------------
#  Tests and benches
# ----------------------------------------------------------------------------
BENCHES := ac noise pulse overload dcop dcr_loop stages well_loop startup supply power ranging model
JOBS    ?= 2

.PHONY: test sim ladder crossings
test:
	$(PYTHON) -m unittest discover -s tests -v

sim: netlist extract
	signoff sim signoff/kokpeak.toml $(BENCHES) --corner tt -j $(JOBS)

# Extraction of the drawn core, and the same with parallel fingers joined,
# which the receiver's benches simulate
EXTRACTED := build/extracted/tia_chain.spice
MERGED    := build/extracted/tia_chain_merged.spice

.PHONY: extract
extract: $(MERGED)

$(EXTRACTED): $(LAYOUT)/tia_chain.gds $(NETLIST)/tia_chain.spice
	signoff extract signoff/tia_chain.toml tia_chain

$(MERGED): $(EXTRACTED) scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# Inter-stage ladder solve on the extracted core with its well bias and the
# references that feed it, and the chain on the supply that chain_supply
# sets. VDDC puts the chain on an ideal source instead, one corner at a time
# (make ladder CORNERS=ff_cold VDDC=1.695).
CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
CHAIN_SUPPLY := $(filter $(NETLIST)/chain_supply.spice,$(NETLISTS))
LADDER_SUPPLY = $(if $(VDDC),--vddc $(VDDC),$(if $(CHAIN_SUPPLY),--supply $(CHAIN_SUPPLY)))

ladder: netlist $(MERGED)
	@for corner in $(CORNERS); do \
	    $(PYTHON) scripts/ladder_solve.py $(MERGED) --corner $$corner \
	        --well $(NETLIST)/well_bias.spice --reference $(NETLIST)/bias_reference.spice \
	        $(LADDER_SUPPLY) || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Python environment for plots
# ----------------------------------------------------------------------------
# matplotlib and numpy are not installed on the machine, so the plotting
# scripts run in a virtual environment. A failed install removes it, so the
# next make tries again.
VENV := build/venv/bin/python

$(VENV):
	@rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib numpy || { rm -rf build/venv; exit 1; }

# ----------------------------------------------------------------------------
#  Crossings record
# ----------------------------------------------------------------------------
# Each block's shortest bench once at every crossing of signoff/crossings.toml.
# The record keeps what each run printed, failures too, and is committed.
# signoff sim judges every row at the corner it is given, even outside the
# row's own corners, so the supply bench exits 1 at every crossing: the
# header's drop is judged where it regulates and its margin where it is fully
# on. signoff run judges each row at its own corners only.
CROSSINGS        := ss_lores_cold ff_lowv_hot ff_hires_cold ff_hires_hot
CROSSING_BENCHES := ac pulse dcop well_loop supply

crossings: netlist extract
	@mkdir -p records
	@{ echo "# crossings.txt    written by make crossings, do not edit"; \
	  for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo; echo "## $$bench at $$corner"; \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner 2>&1; \
	    echo "exit status $$?"; \
	  done; done; } > records/crossings.txt
	@grep -c "^exit status 0" records/crossings.txt | sed 's/^/runs that exited 0: /'

# ----------------------------------------------------------------------------
#  Recorded coil sweeps
# ----------------------------------------------------------------------------
# Both run the ac and pulse benches on copies in build/sweep. The figure is
# drawn even after a failed simulation, and the target still fails after it.
.PHONY: sweep-lt sweep-q
sweep-lt: netlist extract $(VENV)
	@mkdir -p records doc/figures
	@$(PYTHON) scripts/sweep_coils.py --record records/sweep_lt.txt; status=$$?; \
	  $(VENV) scripts/sweep_coils.py --plot doc/figures/sweep_lt.png || exit 1; \
	  exit $$status

sweep-q: netlist extract
	@mkdir -p records
	$(PYTHON) scripts/sweep_coils.py --q --record records/sweep_q.txt

# ----------------------------------------------------------------------------
#  Datasheet
# ----------------------------------------------------------------------------
# The curves come from bench runs of their own in build/datasheet. The
# characteristics table comes from the whole sign-off runs that signoff run
# leaves in build/signoff, which may be older than the tree, so their name is
# given by hand, for example DATASHEET_RUN="CI of commit abc1234".
DATASHEET     := build/datasheet
SIGNOFF_RUNS  := build/signoff/kokpeak build/signoff/kokpeak_crossings
PAIR_RUN      := build/signoff/kokpeak_rx2

.PHONY: datasheet
datasheet: netlist extract $(VENV)
	@test -n "$(DATASHEET_RUN)" || \
	    { echo "name the sign-off run in build/signoff, as in make datasheet DATASHEET_RUN=\"CI of commit abc1234\""; exit 1; }
	@for run in $(SIGNOFF_RUNS) $(PAIR_RUN); do test -f $$run/spec/values.csv || \
	    { echo "no $$run/spec/values.csv: run signoff run on signoff/kokpeak.toml, crossings.toml and kokpeak_rx2.toml first"; exit 1; }; \
	done
	signoff sim signoff/kokpeak.toml ac       --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(JOBS) --out $(DATASHEET)/ac
	signoff sim signoff/kokpeak.toml pulse    --corner tt,ss_cold,ff_cold               --samples 0 -j $(JOBS) --out $(DATASHEET)/pulse
	signoff sim signoff/kokpeak.toml noise    --corner tt,ff_hot                        --samples 0 -j $(JOBS) --out $(DATASHEET)/noise
	signoff sim signoff/kokpeak.toml overload --corner tt,ff_cold                       --samples 0 -j $(JOBS) --out $(DATASHEET)/overload
	$(VENV) scripts/datasheet_plots.py --ac $(DATASHEET)/ac --pulse $(DATASHEET)/pulse \
	    --noise $(DATASHEET)/noise --overload $(DATASHEET)/overload --out doc/figures
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_RUNS) --run "$(DATASHEET_RUN)"
	$(PYTHON) scripts/datasheet_table.py $(PAIR_RUN) --run "$(DATASHEET_RUN)" \
	    --config signoff/kokpeak_rx2.toml --out doc/datasheet_channels.rst
	$(PYTHON) scripts/datasheet_figures.py build/signoff/kokpeak $(PAIR_RUN) --run "$(DATASHEET_RUN)"
