# ============================================================================
# Makefile  Cinra netlists, benches and tests
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CELLS   := bias rx_term ctle summer strongarm sr_latch clkbuf pi divider deser
NETLIST := $(CELLS:%=build/netlists/%.sp)

.PHONY: all netlists channel channel-fit plots lane blocks frontend test signoff clean

all: netlists channel

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLIST)

build/netlists/%.sp: xschem/%.sch tools/netlist.py xschem/asap7/*.sym
	$(PYTHON) tools/netlist.py $*

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# channel/channel.sp is committed; channel-fit regenerates it from the
# description, and a refit can differ in its last digits between machines.

channel: channel/channel.sp

channel-fit:
	$(PYTHON) -m channel.spice

plots:
	$(PYTHON) -m channel.plot

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

lane: netlists channel
	$(PYTHON) -m benches.lane --corner $(CORNER)

frontend: netlists
	$(PYTHON) -m benches.frontend

blocks: netlists channel
	$(PYTHON) -m benches.lane --corner $(CORNER) --blocks-only

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists channel
	$(PYTHON) -m pytest -q tests

signoff: netlists channel
	signoff run signoff/cinra.toml

clean:
	rm -rf build
