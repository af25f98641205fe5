# ---------------------------------------------------------------------------
# Makefile: nest-boost build, tests and sign-off
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
BUILD   := build
XSCHEM  := xschem
CELLS   := nb_clkgen nb_pump nb_divider nb_comparator
NETLIST := $(CELLS:%=$(BUILD)/xschem/%.spice)

export TMPDIR ?= /tmp

.PHONY: all netlists

all: netlists

# Schematic netlists
netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@
