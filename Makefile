# ============================================================================
# Makefile  Cinra netlists, benches and tests
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CELLS   := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/cinra.toml", "rb"))["library"]["cells"])')
NETLIST := $(CELLS:%=build/netlists/%.sp)
DECKS   := $(patsubst benches/tb_%.sp,deck-%,$(wildcard benches/tb_*.sp))

.PHONY: all netlists channel channel-fit plots lane blocks frontend pi kickback slicer offset logic logic-figures flow word-delays \
        decks $(DECKS) crossed wires test signoff clean

all: netlists channel

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# A schematic that places a symbol with a schematic of the same name in
# xschem/ holds that sub-schematic, so its netlist depends on both files.

subcells = $(foreach symbol,$(shell sed -n 's/^C {\([A-Za-z0-9_]*\)\.sym}.*/\1/p' xschem/$(1).sch | sort -u),\
             $(if $(wildcard xschem/$(symbol).sch),$(symbol) $(call subcells,$(symbol))))

netlists: $(NETLIST)

build/netlists/%.sp: xschem/%.sch tools/netlist.py xschem/xschemrc xschem/asap7/*.sym
	$(PYTHON) tools/netlist.py $*

$(foreach cell,$(CELLS),$(eval build/netlists/$(cell).sp: $(wildcard xschem/$(cell).sym) \
    $(foreach sub,$(sort $(call subcells,$(cell))),xschem/$(sub).sch xschem/$(sub).sym)))

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# channel/channel.sp is committed; channel-fit regenerates it from the
# description, and a refit can differ in its last digits between machines.

channel: channel/channel.sp

channel-fit:
	$(PYTHON) -m channel.spice

# The lane plots read finished runs of make lane at tt and ss_hot.
plots:
	$(PYTHON) -m channel.plot
	$(PYTHON) -m benches.plots

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

lane: netlists channel
	$(PYTHON) -m benches.lane --corner $(CORNER)

blocks: netlists channel
	$(PYTHON) -m benches.lane --corner $(CORNER) --blocks-only

frontend: netlists
	$(PYTHON) -m benches.frontend --corner $(CORNER)

pi: netlists
	$(PYTHON) -m benches.pi_sweep --corner $(CORNER)

kickback: netlists
	$(PYTHON) -m benches.kickback --corner $(CORNER)

slicer: netlists
	$(PYTHON) -m benches.slicer --corner $(CORNER)

offset: netlists channel
	$(PYTHON) -m benches.offset --corner $(CORNER)

logic:
	$(PYTHON) -m tb.logic

# The logic bench's lane comes from a tt blocks run of the transistor cells.
# Rerun after a change to a cell that the model reads, and commit the file.

logic-figures: netlists channel
	$(PYTHON) -m benches.lane --corner tt --blocks-only
	$(PYTHON) -m tb.fixture build/work/blocks/tt/blocks_figures.json tests/cases/blocks_tt.json

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# word-delays measures the transistor deserialiser's word outputs at the
# slow and fast corners and writes flow/word_delays.tcl, which the flow's
# constraints read. Rerun after a change to the deserialiser or divider.

flow:
	$(PYTHON) -m benches.flow

word-delays: netlists
	$(PYTHON) -m benches.word_delays

# ----------------------------------------------------------------------------
# Block testbench decks
# ----------------------------------------------------------------------------
# make deck-slicer CORNER=ss_hot runs benches/tb_slicer.sp, and make decks
# runs every deck at one corner.

decks: $(DECKS)

$(DECKS): deck-%: benches/tb_%.sp netlists
	$(PYTHON) -m benches.run_deck $< --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# Run once before the corners are closed, outside CI. The table goes to
# build/crossed/results.md.

crossed: netlists
	$(PYTHON) -m benches.crossed

# ----------------------------------------------------------------------------
# Doubled wire loads
# ----------------------------------------------------------------------------
# The lane, offset and interpolator benches at both slow corners with every
# wire load doubled, outside CI. make -j3 wires runs three at a time, and
# each run's printout and exit status go to build/wires/BENCH-CORNER.log.

WIRE_BENCHES := lane=benches.lane offset=benches.offset pi=benches.pi_sweep
WIRE_RUNS    := $(foreach bench,lane offset pi,$(foreach corner,ss_hot ss_cold,wires-$(bench)-$(corner)))

.PHONY: $(WIRE_RUNS)

wires: $(WIRE_RUNS)
	@grep -H "exit status" build/wires/*.log

$(WIRE_RUNS): wires-%: netlists channel
	@mkdir -p build/wires
	-SIGNOFF_WIRE_SCALE=2 $(PYTHON) -m $(patsubst $(word 1,$(subst -, ,$*))=%,%,$(filter $(word 1,$(subst -, ,$*))=%,$(WIRE_BENCHES))) \
	    --corner $(word 2,$(subst -, ,$*)) > build/wires/$*.log 2>&1; \
	    echo "exit status $$?" >> build/wires/$*.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists channel
	$(PYTHON) -m pytest -q tests

signoff: netlists channel
	signoff run signoff/cinra.toml

clean:
	rm -rf build
