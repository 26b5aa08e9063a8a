BLOCKS := bias ldo vco vco_current outbuf mmd pfd cp loop_filter
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CONFIG := signoff/pumice-tile.toml
PYTHON ?= python3

.PHONY: all setup netlists rtl logic synth-logic test check signoff lock-typical swaps plots supply-paths tables wireload crossings noise-budget mismatch clean
.PHONY: area power-blocks ring-sidebands

all: netlists rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) all

netlists: $(NETLISTS)

# xschem exits 10 after a good netlist, so the netlist itself is checked
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym cells/sym/*.sym) xschemrc
	@mkdir -p $(@D) "$(HOME)/.xschem"
	@rm -f $@
	-@xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) $< >$@.log 2>&1
	@grep -q '^\.ends' $@ || { cat $@.log; echo "no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

rtl: build/cosim/mash111_cosim.vvp build/cosim/settling_cosim.vvp

build/cosim/mash111_cosim.vvp: rtl/mash111.sv benches/cosim/mash111_cosim.sv benches/cosim/build.sh
	bash benches/cosim/build.sh build/cosim

build/cosim/settling_cosim.vvp: benches/behavioural/settling_cosim.sv rtl/mash111.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s settling_cosim -o $@ $^

LOGIC_RTL := rtl/calibration_pkg.sv rtl/sync2.sv rtl/div_counter.sv rtl/word_cdc.sv rtl/regs.sv \
	rtl/band_search.sv rtl/gain_trim.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/mash111.sv rtl/pumice_logic.sv

logic:
	$(PYTHON) benches/logic/run.py

synth-logic:
	@mkdir -p build/synth
	yosys -q -l build/synth/pumice_logic.log -p "read_slang $(LOGIC_RTL) --top pumice_logic; synth -top pumice_logic; stat"

test:
	$(PYTHON) -m pytest -q tests

# Every bench starts at once, while the run slots in pumice/spice.py hold the command benches'
# ngspice runs to one a core
signoff: all
	signoff run -j 16 $(CONFIG)

check: test signoff

lock-typical: all
	signoff sim $(CONFIG) loop --corner tt

swaps: all
	$(PYTHON) -m pumice.swaps

plots: all
	$(PYTHON) -m pumice.plots

# Ripple on each block's vdd pin alone, at every corner; a diagnostic outside CI
supply-paths: all
	$(PYTHON) -m pumice.supply_paths tt ss ff

# oscillator and pump tables at tt, ss, ff and the fast and hot crossing at high supply for the logic's bench,
# written to model/tables
tables: netlists
	$(PYTHON) -m pumice.tables $(TABLE_CORNERS)

# Every bench at every corner with each stated wire load doubled, then the datasheet's table against the
# sign-off run whose spec folder is REFERENCE (several, comma-separated, a later one standing over an
# earlier one), named in the table by REFERENCE_RUN. A bench that fails
# leaves its rows without a figure at wireload 2, which the table states, so the table is written anyway.
# A rerun of some benches or corners goes to its own WIRELOAD_OUT, and WIRELOAD_RUNS lists the runs in
# order, a later one standing over an earlier one.
WIRELOAD_OUT ?= build/wireload
WIRELOAD_RUNS ?= $(WIRELOAD_OUT)
WIRELOAD_BENCHES ?= $$($(PYTHON) -m pumice.wireload benches)
WIRELOAD_CORNERS ?=
REFERENCE ?= build/signoff/pumice-tile/spec
REFERENCE_RUN ?= the sign-off run of this checkout
wireload: all
	$(PYTHON) -m pumice.wireload stamp $(WIRELOAD_OUT).stamp
	-signoff sim -j 16 --out $(WIRELOAD_OUT) --at wireload=2 $(if $(WIRELOAD_CORNERS),--corner $(WIRELOAD_CORNERS)) $(CONFIG) $(WIRELOAD_BENCHES) 2>&1 | tee $(WIRELOAD_OUT).log
	$(PYTHON) -m pumice.wireload table $(REFERENCE) "$(REFERENCE_RUN)" $(WIRELOAD_RUNS)

# The datasheet's noise budget: the model bench's jitter section run alone at each corner, side by side
NOISE_CORNERS ?= tt ss ff
noise-budget: netlists
	$(PYTHON) -m pumice.noise_table run $(NOISE_CORNERS)

# Each block's shortest bench at the corner crossings, two ngspice runs at a time, into doc/datasheet.md
crossings: netlists
	$(PYTHON) -m pumice.crossings --compare --write doc/datasheet.md

# PFD and divider under mismatch seeds 1 to 8 at tt, ss and ff, written to doc/datasheet.md
mismatch: netlists
	$(PYTHON) -m pumice.mismatch_tables --datasheet $(MISMATCH_ARGS)

# The analog blocks' area estimated from their netlists, into doc/datasheet.md. LOGIC_UM2 adds the logic's
# placed area from the flow bench, and LOGIC_RUN names the run that gave it.
area: netlists
	$(PYTHON) -m pumice.area $(if $(LOGIC_UM2),--logic-um2 $(LOGIC_UM2)) $(if $(LOGIC_RUN),--logic-run "$(LOGIC_RUN)")

# The integer bench's power run at tt once more, with each block's vdd pin on a source of its own,
# written to doc/datasheet.md
power-blocks: netlists
	$(PYTHON) -m pumice.power_blocks --write doc/datasheet.md

# The ring's own FM sidebands at every integer channel of tt, ss and ff, at the band and vtune that start-up
# calibration picks, into model/tables/ring_sidebands.csv and doc/datasheet.md. RING_SIDEBANDS_ARGS may name
# fewer corners or channels (--corners tt --channels 8,16), whose table goes to build/ring_sidebands instead.
# The table carries a sha256 of the netlist (the subcircuits the sideband deck uses) and deck it measured, which
# the model bench checks. RING_SIDEBANDS_ARGS=--stamp writes that digest into a table measured before it had one,
# and refuses unless the commit that measured it has this checkout's netlist and deck; it runs nothing.
ring-sidebands: netlists
	$(PYTHON) -m pumice.ring_sidebands $(RING_SIDEBANDS_ARGS)

.PHONY: flow flow-picture

# The logic through the kit's stock OpenROAD flow and its two corners' timing, as the flow bench runs it
FLOW_WORK ?= build/flow
flow:
	$(PYTHON) -m pumice.flow $(FLOW_WORK)

# doc/img/logic_layout.png is generated: the routing picture that the flow draws (final_routing.webp.png),
# scaled down by flow/picture.py with Pillow
flow-picture:
	$(PYTHON) flow/picture.py $(FLOW_WORK)/reports/asap7/pumice_logic/base/final_routing.webp.png doc/img/logic_layout.png

clean:
	rm -rf build
