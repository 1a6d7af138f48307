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
GENERATORS := $(wildcard layout/*.tcl)

XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x

# The kit's xschemrc adds this folder to the symbol path, for lna.sym and the bench parts.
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

# The LNA, with the EXTBlock and nSD that Magic leaves out of its resistors added by KLayout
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

# Testbench decks are plain netlists, without lvs_netlist.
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

# The LNA on its extracted devices: corners and sweeps, outside CI
study: setup netlists benches
	$(PYTHON) -m analyses.lna_study

lock-check:
	signoff lock

# The cell list, for the test that holds it equal to layout/reference.tcl and signoff/lna.toml
cells:
	@echo $(CELLS)

# Strip shields against their parameter files, with KLayout's Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: shield-check
shield-check: $(SHIELD_CELLS:%=build/gds/%.gds) $(SHIELD_CELLS:%=build/gds/%.params.json)
	@status=0; for cell in $(SHIELD_CELLS); do \
		$(KLAYOUT_PYTHON) -m checks.shield_check build/gds/$$cell.gds build/gds/$$cell.params.json || status=1; \
	done; exit $$status

# Nets of the slotted capacitor, which signoff's lvs can't judge in an analog configuration
.PHONY: slotcap-check
slotcap-check: build/gds/lomprim_slotcap.gds
	@$(KLAYOUT_PYTHON) -m checks.slotcap_nets $<

# Both branches of the neutralisation pair, equal within 1% on signoff's extracted netlist
.PHONY: branch-match
branch-match: build/gds/lomprim_neutcap.gds build/netlist/lomprim_neutcap.spice
	@signoff extract signoff/lna.toml lomprim_neutcap
	@$(PYTHON) -m checks.branch_match build/extracted/lomprim_neutcap.spice

# C, series R and Q of the slotted capacitor and the MIM reference against hand estimates.
# The script exits 1 on a miss and 2 when it cannot run; make reports either as its own exit 2.
SLOTCAP_RUN := build/sim/slotcap_analysis

$(SLOTCAP_RUN)/params.json: layout/reference.tcl layout/lomprim_lib.tcl layout/lomprim_slotcap.tcl layout/lomprim_cmim_ref.tcl \
		analyses/slotcap_params.tcl
	@tclsh analyses/slotcap_params.tcl $@
	@echo "params   $@"

.PHONY: slotcap-analysis
slotcap-analysis: build/gds/lomprim_slotcap.gds build/gds/lomprim_cmim_ref.gds \
		build/netlist/lomprim_slotcap.spice build/netlist/lomprim_cmim_ref.spice $(SLOTCAP_RUN)/params.json
	@signoff extract signoff/lna.toml lomprim_slotcap lomprim_cmim_ref || exit 2
	@$(KLAYOUT_PYTHON) -m analyses.slotcap_analysis --params $(SLOTCAP_RUN)/params.json --run $(SLOTCAP_RUN) \
		--slotcap build/extracted/lomprim_slotcap.spice --cmim build/extracted/lomprim_cmim_ref.spice \
		--gds build/gds/lomprim_slotcap.gds

# Rg and Cgd of both gate-end variants against hand values, then the LNA-sized device measured only.
# The script exits 1 on a miss and 2 when it cannot run.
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

# The MOS primitives and the pair, for the guard ring and gate contact checks
MOS_CHECK_CELLS := lomprim_nmos16 lomprim_nmos16_1end lomprim_pmos16 lomprim_nmos4 lomprim_nmos200 lomprim_diffpair

# Guard rings closed in tap, contacts and Metal1 around every gate, which drc and lvs don't require
.PHONY: ring-check
ring-check: $(MOS_CHECK_CELLS:%=build/gds/%.gds)
	@$(KLAYOUT_PYTHON) -m checks.ring_check $^

# The kit's antenna rules on every layout, which signoff's drc does not run
.PHONY: antenna-check
antenna-check: $(CELLS:%=build/gds/%.gds) build/gds/lna.gds
	@$(KLAYOUT_PYTHON) -m checks.antenna $^

# Finger order and centroids of the differential pair against its resolved parameters;
# its parameter file comes from the build/gds/%.params.json rule.
.PHONY: pair-pattern
pair-pattern: build/gds/lomprim_diffpair.gds build/gds/lomprim_diffpair.params.json
	@$(KLAYOUT_PYTHON) -m checks.pair_pattern $^

build/gds/%.params.json: $(GENERATORS) checks/reference_params.tcl
	@mkdir -p $(@D)
	@tclsh checks/reference_params.tcl $* $@
	@echo "params   $@"

# Poly contacts at every drawn gate end of the MOS primitives, against their resolved parameters
.PHONY: gate-contacts
gate-contacts: $(MOS_CHECK_CELLS:%=build/gds/%.gds) $(MOS_CHECK_CELLS:%=build/gds/%.params.json)
	@$(KLAYOUT_PYTHON) -m checks.gate_contacts $(foreach cell,$(MOS_CHECK_CELLS),build/gds/$(cell).gds build/gds/$(cell).params.json)

# The LNA's blocks placed at their drawn sizes before routing, with each block's box and the outline.
# signoff judges core_area on the routed LNA.
.PHONY: floorplan
floorplan: build/gds/lna_floorplan.gds
	@$(KLAYOUT_PYTHON) -m analyses.floorplan_boxes $< lna_floorplan

# The LNA's devices drawn at their sizes and extracted, standing in for the schematic's model devices
# in a DUT netlist for signoff sim -D dut_netlist=build/study/lna_devices.spice. Sizes: DEVICE_SIZES="cn=60".
.PHONY: devices
devices: build/netlist/lna.spice
	@$(PYTHON) -m analyses.device_netlist $(DEVICE_SIZES) --out build/study/lna_devices.spice

# Cgd and Cgs of MN and MP split into model, per-finger and wiring parts, on the cells that make devices
# extracts. The script exits 2 when it cannot run. Not part of the CI run.
DEVICE_SPLIT_CELLS := build/study/devices/extracted

.PHONY: device-split
device-split: devices
	@$(PYTHON) -m analyses.device_split --nmos $(DEVICE_SPLIT_CELLS)/lna_mn.spice --pmos $(DEVICE_SPLIT_CELLS)/lna_mp.spice \
		--mn-fingers 170 --mp-fingers 120 --runs build/sim/device_split

# Routing capacitance of the LNA's pins on signoff's extracted LNA, less what the device cells hold alone,
# against the study's wiring allowance. The script exits 1 on a miss and 2 when it cannot run.
.PHONY: wiring-budget
wiring-budget: devices build/gds/lna.gds build/netlist/lna.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m checks.wiring_budget --lna build/extracted/lna.spice --cells build/study/devices/extracted

# Output noise of the extracted LNA at 1 GHz by device group, from ngspice's noise generators one by one,
# at the corners of the highest noise figure. The script exits 1 on a miss and 2 when it cannot run.
NOISE_RUN := build/sim/noise_breakdown

.PHONY: noise-breakdown
noise-breakdown: build/gds/lna.gds build/netlist/lna.spice build/benches/tb_noise_parts.spice
	@signoff extract signoff/lna.toml lna || exit 2
	@rm -rf $(NOISE_RUN)
	@signoff sim signoff/study.toml noise_parts --schematic --corner slow_hot,slow_hot_fast_passives \
		-D dut_netlist=build/extracted/lna.spice --out $(NOISE_RUN) -j 2 || exit 2
	@$(PYTHON) -m analyses.noise_breakdown --netlist build/extracted/lna.spice --runs $(NOISE_RUN)/spec/noise_parts \
		--corners slow_hot slow_hot_fast_passives --report doc/reports/noise_breakdown.txt

# Attempts at the noise margin as edits of the extracted LNA, at every corner, outside CI
.PHONY: noise-margin
noise-margin: build/gds/lna.gds build/netlist/lna.spice benches
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m analyses.noise_margin --netlist build/extracted/lna.spice

# Every RF bench of the extracted LNA at the crossings that are not corners, once, outside CI
.PHONY: crossings
crossings: build/gds/lna.gds build/netlist/lna.spice benches
	@signoff extract signoff/lna.toml lna || exit 2
	@$(PYTHON) -m analyses.crossings --netlist build/extracted/lna.spice

# The extracted LNA's figures at every corner from the last signoff run, for doc/lna.rst
.PHONY: signoff-table
signoff-table:
	@$(PYTHON) -m analyses.signoff_table --commit "$$(git describe --always --dirty)"

clean:
	rm -rf build
