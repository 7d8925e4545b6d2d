# Antenna cells build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(KIT_RC)
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
BUILD := build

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

.PHONY: all layout spec sizing check test check-layout check-rings check-symmetry lvs-klayout signoff pending clean

all: layout spec

# Write the antenna model that every preamplifier testbench includes
spec: spec/antenna.spice

spec/antenna.spice: signoff/preamp.limits.toml sizing/antenna.py
	python3 -m sizing.antenna

# Run the whole sizing study, which takes several minutes and is not part of CI
sizing: spec
	python3 -m sizing.step1a
	python3 -m sizing.leakage
	python3 -m sizing.devices
	python3 -m sizing.budget
	python3 -m sizing.output
	python3 -m sizing.termination
	python3 -m sizing.loop
	python3 -m sizing.mixed
	python3 -m sizing.choice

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
	@for cell in $(RINGED); do echo "check-rings: $$cell"; tclsh checks/ring_closure.tcl $(BUILD)/flat/$${cell}_flat.mag || exit 1; done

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
test:
	tclsh tests/run_tests.tcl
	python3 -m pytest -q -p no:cacheprovider tests/sizing

# Sign-off of every configuration; the last line of each run is its verdict
signoff: layout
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
