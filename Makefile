# lomprim build, tests and sign-off

CELLS := lomprim_nmos16 lomprim_nmos16_1end lomprim_pmos16 lomprim_nmos4 lomprim_nmos200

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
GENERATORS := $(wildcard layout/*.tcl)

XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x

# Parallel xschem runs need an in-memory undo buffer.
XSCHEM_TCL := set undo_type memory

.PHONY: all gds netlists setup test signoff lock-check clean

all: gds netlists

gds: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlist/%.spice)

build/gds/%.gds: $(GENERATORS)
	@mkdir -p $(@D) build/log
	@LOMPRIM_CELL=$* LOMPRIM_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/log/$*.magic.log 2>&1 || { grep lomprim: build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for $*"; exit 1; }
	@echo "gds      $@"

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) build/log "$(HOME)/.xschem"
	@rm -f $@
	@$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_netlist 1' -o $(@D) -N $*.spice $< \
		> build/log/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@echo "netlist  $@"

setup:
	@sh scripts/setup.sh

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/lna.toml

lock-check:
	signoff lock

clean:
	rm -rf build
