# ------------------------------------------------------------------
# Makefile
# Netlists, layouts, tests and sign-off of otp16
# ------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
PACKAGES := $(VENV)/installed
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build
CELLS    := efuse_bit
GDS      := $(CELLS:%=$(BUILD)/layout/%.gds)
CONFIG   := signoff/otp16.toml
CONTROL  := $(BUILD)/rtl/otp_ctrl.so

.PHONY: all layout rtl test check check-fuse-well check-fuse-hand check-program-hand check-trip-sweep signoff kit clean \
        study-crossings study-devices study-mismatch study-program study-sense-standby

all: layout rtl $(PACKAGES)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up at $(MAGICRC)"; exit 1; }

# ------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------

# Every Python step runs from this environment, made from pyproject.toml.
$(PACKAGES): pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

layout: $(GDS)

# Magic exits 0 after a Tcl error, so the GDS is removed first and
# must exist afterwards.
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl | kit
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "no layout written for $*"; exit 1; }

# ------------------------------------------------------------------
# Control model
# ------------------------------------------------------------------

rtl: $(CONTROL)

# The benches load the control logic into ngspice through d_cosim.
# vlnggen refuses to run beside stale headers and exits 0 on a failed
# build, so it runs in an emptied folder and the library must exist.
$(CONTROL): rtl/otp_ctrl.v
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --timing $(abspath $<) > vlnggen.log 2>&1
	@test -s $@ || { tail -20 $(@D)/vlnggen.log; echo "no control model built"; exit 1; }

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

check-fuse-well: $(GDS) $(PACKAGES)
	$(PYTHON) -m wakes.fuse_well $(GDS)

signoff: layout rtl $(PACKAGES)
	signoff run $(CONFIG)

check-fuse-hand: $(PACKAGES)
	$(PYTHON) -m wakes.fuse $(BUILD)/signoff/otp16/spec/values.csv

check-program-hand: $(PACKAGES)
	$(PYTHON) -m wakes.program_hand $(BUILD)/signoff/otp16/spec/values.csv

check-trip-sweep: $(PACKAGES)
	$(PYTHON) -m wakes.trip_sweep

check: layout rtl test check-fuse-well signoff check-fuse-hand check-program-hand check-trip-sweep

# ------------------------------------------------------------------
# Studies, outside CI
# ------------------------------------------------------------------

CROSSINGS := ss_res_low ff_res_high sf_res_high fs_res_low tt_res_low tt_res_high ss_cold

# The access bench prints no access time yet, so signoff sim exits 1 on
# it and its status is not used here.

study-crossings: layout rtl $(PACKAGES)
	for corner in $(CROSSINGS); do \
	    signoff sim studies/crossings.toml fuse --corner $$corner || exit 1; \
	    signoff sim studies/crossings.toml program --corner $$corner --schematic || exit 1; \
	    signoff sim studies/crossings.toml trip --corner $$corner --schematic || exit 1; \
	    signoff sim studies/crossings.toml access --corner $$corner --schematic || true; \
	done

study-devices: layout
	for corner in tt ss ff sf fs; do \
	    signoff sim studies/devices.toml devices --corner $$corner || exit 1; \
	done

# Mismatch spread of the trip with more samples than the sign-off draws.
# Each run empties its spec folder, so the values of each corner are
# kept under build/study.
study-mismatch: $(PACKAGES)
	@mkdir -p $(BUILD)/study
	for corner in tt ss ff sf fs; do \
	    signoff sim $(CONFIG) trip --corner $$corner --schematic --samples 40 || exit 1; \
	    cp $(BUILD)/signoff/otp16.sim.trip/spec/values.csv $(BUILD)/study/mismatch_$$corner.csv; \
	done

study-sense-standby:
	for corner in tt ss ff sf fs; do \
	    signoff sim studies/sense_standby.toml sense_standby --corner $$corner \
	        --at vdd=1.98,5.0 --at temp=125 || exit 1; \
	done

study-program: $(PACKAGES)
	for corner in tt ss ff sf fs; do \
	    for temp in 0 125; do \
	        signoff sim studies/program.toml program_sweep --corner $$corner --at temp=$$temp || exit 1; \
	    done; \
	done

clean:
	rm -rf $(BUILD)
