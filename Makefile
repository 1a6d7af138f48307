# lomprim build, tests and sign-off

CELLS := lomprim_nmos16 lomprim_nmos16_1end lomprim_pmos16 lomprim_nmos4 lomprim_nmos200
SHIELD_CELLS := lomprim_shield lomprim_shield_vss
CELLS += $(SHIELD_CELLS)
CELLS += lomprim_slotcap
CELLS += lomprim_cmim_ref lomprim_neutcap
CELLS += lomprim_diffpair
SCHEMATICS := $(CELLS) lna
BENCHES := tb_dc tb_ac tb_noise tb_sparam tb_cm tb_ip3
BENCHES += tb_diffpair
BENCHES += tb_noise_parts

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# Size from layout/sizes.txt
size = $(shell $(PYTHON) -m lomprim.sizes $(1))
GENERATORS := $(wildcard layout/*.tcl) layout/sizes.txt

XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x

# The kit's xschemrc puts this folder on the symbol path, for lna.sym and the bench parts.
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

# Parallel xschem runs need an in-memory undo buffer.
XSCHEM_TCL := set undo_type memory

.PHONY: all gds netlists benches setup test signoff study lock-check cells clean

all: gds netlists benches

gds: $(CELLS:%=build/gds/%.gds) build/gds/lna.gds

netlists: $(SCHEMATICS:%=build/netlist/%.spice)

benches: $(BENCHES:%=build/benches/%.spice)

# Magic exits 0 after a Tcl parse error, so an old GDS must not survive a failed build.
define magic_gds
	@mkdir -p $(@D) build/log
	@rm -f $@
	@LOMPRIM_CELL=$(1) LOMPRIM_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/log/$(1).magic.log 2>&1 || { grep lomprim: build/log/$(1).magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for $(1)"; exit 1; }
endef

build/gds/%.gds: $(GENERATORS)
	$(call magic_gds,$*)
	@echo "gds      $@"

# Magic leaves EXTBlock and nSD out of its resistors, so KLayout adds them to the LNA.
build/gds/lna.gds: $(GENERATORS) scripts/resistor_layers.py
	$(call magic_gds,lna)
	@$(KLAYOUT_PYTHON) -m scripts.resistor_layers $@ --rppd lna_fp_rf lna_fp_rs --rhigh lna_fp_rb || { rm -f $@; exit 1; }
	@echo "gds      $@"

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) build/log "$(HOME)/.xschem"
	@rm -f $@
	@$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_netlist 1' -o $(@D) -N $*.spice $< \
		> build/log/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@echo "netlist  $@"

# Bench decks, without lvs_netlist
build/benches/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) build/log "$(HOME)/.xschem"
	@rm -f $@
	@$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(@D) -N $*.spice $< > build/log/$*.xschem.log 2>&1
	@grep -q '^\.end' $@ || { echo "no deck in $@"; exit 1; }
	@echo "bench    $@"

setup:
	@sh scripts/setup.sh

test: setup benches
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/lna.toml

# LNA study, outside CI
study: setup netlists benches
	$(PYTHON) -m analyses.lna_study

lock-check:
	signoff lock

# Cell list for the tests
cells:
	@echo $(CELLS)

# Shields against their parameter files
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: shield-check
shield-check: $(SHIELD_CELLS:%=build/gds/%.gds) $(SHIELD_CELLS:%=build/gds/%.params.json)
	@status=0; for cell in $(SHIELD_CELLS); do \
		$(KLAYOUT_PYTHON) -m checks.shield_check build/gds/$$cell.gds build/gds/$$cell.params.json || status=1; \
	done; exit $$status

# Slotted capacitor nets, which signoff's lvs can't judge in an analog configuration
.PHONY: slotcap-check
slotcap-check: build/gds/lomprim_slotcap.gds
	@$(KLAYOUT_PYTHON) -m checks.slotcap_nets $<

# Neutralisation branches within 1%
.PHONY: branch-match
branch-match: build/gds/lomprim_neutcap.gds build/netlist/lomprim_neutcap.spice
	@signoff extract signoff/lna.toml lomprim_neutcap
	@$(PYTHON) -m checks.branch_match build/extracted/lomprim_neutcap.spice

# Slotted capacitor and MIM against hand estimates. The script exits 1 on a miss and 2 when it cannot
# run; make reports either as its own exit 2.
SLOTCAP_RUN := build/sim/slotcap_analysis

$(SLOTCAP_RUN)/params.json: layout/reference.tcl layout/lomprim_lib.tcl layout/lomprim_slotcap.tcl layout/lomprim_cmim_ref.tcl \
		layout/sizes.txt analyses/slotcap_params.tcl
	@tclsh analyses/slotcap_params.tcl $@
	@echo "params   $@"

.PHONY: slotcap-analysis
slotcap-analysis: build/gds/lomprim_slotcap.gds build/gds/lomprim_cmim_ref.gds \
		build/netlist/lomprim_slotcap.spice build/netlist/lomprim_cmim_ref.spice $(SLOTCAP_RUN)/params.json
	@signoff extract signoff/lna.toml lomprim_slotcap lomprim_cmim_ref || exit 2
	@$(KLAYOUT_PYTHON) -m analyses.slotcap_analysis --params $(SLOTCAP_RUN)/params.json --run $(SLOTCAP_RUN) \
		--slotcap build/extracted/lomprim_slotcap.spice --cmim build/extracted/lomprim_cmim_ref.spice \
		--gds build/gds/lomprim_slotcap.gds

# Gate Rg and Cgd against hand values; the 200-finger device is measured only.
GATE_CELLS := lomprim_nmos16 lomprim_nmos16_1end lomprim_nmos200
GATE_RUN := build/sim/gate_analysis

$(GATE_RUN)/params.json: layout/reference.tcl layout/lomprim_lib.tcl layout/lomprim_mos.tcl analyses/gate_params.tcl
	@tclsh analyses/gate_params.tcl $@
	@echo "params   $@"

.PHONY: gate-analysis
gate-analysis: $(GATE_CELLS:%=build/gds/%.gds) $(GATE_CELLS:%=build/netlist/%.spice) $(GATE_RUN)/params.json
	@signoff extract signoff/lna.toml $(GATE_CELLS) || exit 2
	@$(PYTHON) -m analyses.gate_analysis --params $(GATE_RUN)/params.json --runs $(GATE_RUN) \
		--two-ended build/extracted/lomprim_nmos16.spice --one-ended build/extracted/lomprim_nmos16_1end.spice
	@$(PYTHON) -m analyses.gate_analysis --params $(GATE_RUN)/params.json --runs $(GATE_RUN) --measure-only \
		--two-ended build/extracted/lomprim_nmos200.spice

# MOS cells for the ring and contact checks
MOS_CHECK_CELLS := lomprim_nmos16 lomprim_nmos16_1end lomprim_pmos16 lomprim_nmos4 lomprim_nmos200 lomprim_diffpair

# Closed guard rings, which drc and lvs don't require
.PHONY: ring-check
ring-check: $(MOS_CHECK_CELLS:%=build/gds/%.gds)
	@$(KLAYOUT_PYTHON) -m checks.ring_check $^

# Antenna rules, which signoff's drc does not run
.PHONY: antenna-check
antenna-check: $(CELLS:%=build/gds/%.gds) build/gds/lna.gds
	@$(KLAYOUT_PYTHON) -m checks.antenna $^

# The kit's space beside wide lines, which signoff's drc passes between two wide lines
.PHONY: wide-space
wide-space: $(CELLS:%=build/gds/%.gds) build/gds/lna.gds
	@$(KLAYOUT_PYTHON) -m checks.wide_space $^

# Pair finger order and centroids
.PHONY: pair-pattern
pair-pattern: build/gds/lomprim_diffpair.gds build/gds/lomprim_diffpair.params.json
	@$(KLAYOUT_PYTHON) -m checks.pair_pattern $^

build/gds/%.params.json: $(GENERATORS) checks/reference_params.tcl
	@mkdir -p $(@D)
	@tclsh checks/reference_params.tcl $* $@
	@echo "params   $@"

# Poly contacts at every gate end
.PHONY: gate-contacts
gate-contacts: $(MOS_CHECK_CELLS:%=build/gds/%.gds) $(MOS_CHECK_CELLS:%=build/gds/%.params.json)
	@$(KLAYOUT_PYTHON) -m checks.gate_contacts $(foreach cell,$(MOS_CHECK_CELLS),build/gds/$(cell).gds build/gds/$(cell).params.json)

# LNA floorplan boxes. signoff judges core_area on the routed LNA, not here.
.PHONY: floorplan
floorplan: build/gds/lna_floorplan.gds
	@$(KLAYOUT_PYTHON) -m analyses.floorplan_boxes $< lna_floorplan

# LNA device cells, extracted, in a DUT netlist for signoff sim -D dut_netlist=build/study/lna_devices.spice.
# Other sizes: DEVICE_SIZES="cn=60".
.PHONY: devices
devices: build/netlist/lna.spice
	@$(PYTHON) -m analyses.device_netlist $(DEVICE_SIZES) --out build/study/lna_devices.spice

# MN and MP capacitance split, outside CI
DEVICE_SPLIT_CELLS := build/study/devices/extracted

.PHONY: device-split
device-split: devices
	@$(PYTHON) -m analyses.device_split --nmos $(DEVICE_SPLIT_CELLS)/lna_mn.spice --pmos $(DEVICE_SPLIT_CELLS)/lna_mp.spice \
		--mn-fingers $(call size,mn_fingers) --mp-fingers $(call size,mp_fingers) --runs build/sim/device_split

# LNA routing against the wiring allowance
.PHONY: wiring-budget
wiring-budget: devices build/gds/lna.gds build/netlist/lna.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m checks.wiring_budget --lna build/extracted/lna.spice --cells build/study/devices/extracted

# Noise by device group, at the corners of the highest noise figure
NOISE_RUN := build/sim/noise_breakdown

.PHONY: noise-breakdown
noise-breakdown: build/gds/lna.gds build/netlist/lna.spice build/benches/tb_noise_parts.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@rm -rf $(NOISE_RUN)
	@signoff sim signoff/study.toml noise_parts --schematic --corner slow_hot,slow_hot_fast_passives \
		-D dut_netlist=build/extracted/lna.spice --out $(NOISE_RUN) -j 2 || exit 2
	@$(PYTHON) -m analyses.noise_breakdown --netlist build/extracted/lna.spice --runs $(NOISE_RUN)/spec/noise_parts \
		--corners slow_hot slow_hot_fast_passives --report doc/reports/noise_breakdown.txt

# Noise margin attempts, outside CI
.PHONY: noise-margin
noise-margin: build/gds/lna.gds build/netlist/lna.spice benches
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m analyses.noise_margin --netlist build/extracted/lna.spice

# RF benches at the crossings, outside CI
.PHONY: crossings
crossings: build/gds/lna.gds build/netlist/lna.spice benches
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m analyses.crossings --netlist build/extracted/lna.spice

# Last signoff run by corner
.PHONY: signoff-table
signoff-table:
	@$(PYTHON) -m analyses.signoff_table --commit "$$(git describe --always --dirty)"

# LNA datasheet from CACE on both views at every corner, outside CI
CACE_PYTHON := build/venv-cace/bin/python

.PHONY: datasheet datasheet-check
datasheet: setup build/gds/lna.gds build/netlist/lna.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@$(CACE_PYTHON) cace/datasheet.py

# CACE on the extracted LNA at tt without the mismatch and two-tone rows, held to the last signoff run
datasheet-check: setup build/gds/lna.gds build/netlist/lna.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@$(CACE_PYTHON) cace/datasheet.py --check
	@$(PYTHON) -m analyses.datasheet_compare --datasheet build/cace/check/figures.csv --cheap

clean:
	rm -rf build
