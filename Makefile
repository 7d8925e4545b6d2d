# Antenna cells build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(KIT_RC)
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
BUILD := build
# Every Python step runs in this environment, made from the pinned requirements
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
VENV_STAMP := $(VENV)/installed

PRIMITIVES := pair_cc_nmos pair_id_pmos mirror_1to4_nmos protection_diodes res_array_8 cap_array_4x4
RINGED := $(PRIMITIVES)
# Matched instances and the arrangement that the symmetry check holds each to
MATCHED := pair_cc_nmos:common-centroid pair_id_pmos:interdigitated mirror_1to4_nmos:mirror \
	res_array_8:common-centroid cap_array_4x4:common-centroid
CENTROID := $(foreach entry,$(MATCHED),$(firstword $(subst :, ,$(entry))))
RESISTIVE := res_array_8
CONFIGS := primitives preamp ldo
# Configurations whose layouts the build draws, for the kit's KLayout LVS
LVS_CONFIGS := primitives

LEAF := $(wildcard cells/*.tcl cells/leaf/*.tcl cells/tilers/*.tcl)

.PHONY: all venv layout netlist spec sizing check test check-layout check-rings check-symmetry lvs-klayout signoff pending clean

all: venv layout netlist spec

# Make the Python environment where it is missing or older than requirements.txt
venv: $(VENV_STAMP)

# Remove a half-made environment on failure, so that the next make starts it again
$(VENV_STAMP): requirements.txt
	@echo "venv: making $(VENV) from requirements.txt"
	rm -rf $(VENV)
	@python3 -m venv $(VENV) || { rm -rf $(VENV); echo "venv: python3 -m venv failed, so the packages of requirements.txt are not installed"; exit 1; }
	@$(PYTHON) -m pip install -q -r requirements.txt || { rm -rf $(VENV); \
	    echo "venv: cannot install the packages of requirements.txt; the package registry may be out of reach"; exit 1; }
	@touch $@

# Write the antenna model that every preamplifier testbench includes
spec: spec/antenna.spice

spec/antenna.spice: signoff/preamp.limits.toml sizing/antenna.py | $(VENV_STAMP)
	$(PYTHON) -m sizing.antenna

# Netlist the preamplifier schematic with the kit's xschemrc
netlist: $(BUILD)/preamp/preamp.spice

# Give xschem a home of its own, because it can exit without a netlist where HOME has no .xschem
$(BUILD)/preamp/preamp.spice: blocks/preamp/preamp.sch blocks/preamp/preamp.sym
	@mkdir -p $(BUILD)/preamp $(BUILD)/xschem/.xschem
	rm -f $@
	HOME=$(abspath $(BUILD)/xschem) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(BUILD)/preamp) -N preamp.spice \
	    blocks/preamp/preamp.sch > $(BUILD)/preamp/xschem.log 2>&1 || { tail -20 $(BUILD)/preamp/xschem.log; exit 1; }
	@grep -q '^\.subckt preamp ' $@ || { tail -20 $(BUILD)/preamp/xschem.log; echo "netlist: xschem wrote no subcircuit preamp"; exit 1; }

# Run the whole sizing study, which takes several minutes and is not part of CI
sizing: spec $(VENV_STAMP)
	$(PYTHON) -m sizing.step1a
	$(PYTHON) -m sizing.leakage
	$(PYTHON) -m sizing.devices
	$(PYTHON) -m sizing.budget
	$(PYTHON) -m sizing.output
	$(PYTHON) -m sizing.termination
	$(PYTHON) -m sizing.loop
	$(PYTHON) -m sizing.mixed
	$(PYTHON) -m sizing.choice

# Draw every primitive test instance
layout: $(BUILD)/layout.stamp

# Remove the earlier layouts first, because a failed build must leave none behind
$(BUILD)/layout.stamp: $(LEAF) cells/extblock.py
	rm -rf $(BUILD)/mag $(BUILD)/gds $@
	@mkdir -p $(BUILD)
	BUILD=$(BUILD) $(MAGIC) cells/build.tcl > $(BUILD)/layout.log 2>&1 || { tail -20 $(BUILD)/layout.log; exit 1; }
	@grep -q "^build: done$$" $(BUILD)/layout.log || { tail -20 $(BUILD)/layout.log; echo "layout: the build stopped before build: done"; exit 1; }
	@grep "^build:" $(BUILD)/layout.log
	klayout -b -r cells/extblock.py -rd gds="$(RESISTIVE:%=$(BUILD)/gds/%.gds)"
	@touch $@

# Flatten and extract a layout for the own checks
$(BUILD)/flat/%_flat.mag: $(BUILD)/layout.stamp checks/flatten.tcl
	@mkdir -p $(BUILD)/flat
	LAYOUT=$(BUILD)/mag/$*.mag OUTDIR=$(BUILD)/flat $(MAGIC) checks/flatten.tcl > $(BUILD)/flat/$*.log 2>&1 || { tail -20 $(BUILD)/flat/$*.log; exit 1; }
	@grep -q "^flatten: done$$" $(BUILD)/flat/$*.log || { tail -20 $(BUILD)/flat/$*.log; echo "flatten: $* stopped before flatten: done"; exit 1; }

check-rings: $(foreach cell,$(RINGED),$(BUILD)/flat/$(cell)_flat.mag)
	tclsh checks/ring_closure.tcl $^

check-symmetry: $(foreach cell,$(CENTROID),$(BUILD)/flat/$(cell)_flat.mag)
	@status=0; for entry in $(MATCHED); do cell=$${entry%%:*}; arrangement=$${entry#*:}; \
	    echo "check-symmetry: $$cell ($$arrangement)"; \
	    tclsh checks/centroid_symmetry.tcl $$arrangement $(BUILD)/flat/$${cell}_flat.ext || status=1; \
	done; exit $$status

check-layout: check-rings check-symmetry

# Run the kit's KLayout LVS on every cell of the configurations
lvs-klayout: $(BUILD)/layout.stamp
	BUILD=$(BUILD) tclsh checks/klayout_lvs.tcl $(LVS_CONFIGS:%=signoff/%.toml)

# Tests of the project's own code
test: $(VENV_STAMP) netlist
	tclsh tests/run_tests.tcl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/sizing

# Sign-off of every configuration; the last line of each run is its verdict
signoff: layout netlist
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

check: layout test check-layout lvs-klayout signoff pending

clean:
	rm -rf $(BUILD)
