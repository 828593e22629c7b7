# ------------------------------------------------------------------
# Makefile
# Netlists, layouts, tests and sign-off of otp16
# ------------------------------------------------------------------

VENV      := .venv
PYTHON    := $(VENV)/bin/python
PACKAGES  := $(VENV)/installed
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD     := build
CELLS     := efuse_bit sl_driver
GDS       := $(CELLS:%=$(BUILD)/layout/%.gds)
FUSE_GDS  := $(BUILD)/layout/efuse_bit.gds
CONFIG    := signoff/otp16.toml
CONTROL   := $(BUILD)/rtl/otp_ctrl.so
SIZES     := design/otp16_sizes.toml
SCHEMATIC := efuse_bit wl_driver sl_driver bl_sense otp16
NETLISTS  := $(SCHEMATIC:%=$(BUILD)/cells/%.spice)
SIZES_TCL := $(BUILD)/layout/otp16_sizes.tcl
WAKES     := $(VENV)/bin/wakes
LUT       := $(BUILD)/lut/tables.done

.PHONY: all netlists layout rtl lut sizes bench-lut test check check-fuse-well check-heads check-fuse-hand check-program-hand \
        check-trip-sweep check-trip-hand check-trip-mismatch check-sizes check-agreement \
        check-agreement-signoff check-density sizing-report signoff kit clean \
        study-crossings study-density study-devices study-heads study-mismatch study-program \
        study-program-heads study-program-options \
        study-sense-standby study-werp-level

all: netlists layout rtl lut $(PACKAGES)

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
# Lookup tables and sizes
# ------------------------------------------------------------------

lut: $(LUT)

# One ngspice run per process corner, the corners side by side.
$(LUT): wakes/lut.py | $(PACKAGES) kit
	$(WAKES) lut --out $(@D)
	@touch $@

# Writes design/otp16_sizes.toml again. Not part of make or CI, which
# only check that the committed file is what the sizing gives.
sizes: $(LUT)
	$(WAKES) size

# Writes doc/otp16_sizing.rst from the values of the last sign-off run,
# which RUN names with its commit. Not part of make or CI. RUN is quoted
# singly, so the backquotes of a command name stay text.
sizing-report: $(LUT) $(PACKAGES)
	@test -n '$(RUN)' || { echo "give RUN, the sign-off run that made the values"; exit 1; }
	$(PYTHON) -m wakes.sizing_report $(BUILD)/signoff/otp16/spec/values.csv --run '$(RUN)'

bench-lut: | $(PACKAGES) kit
	$(PYTHON) -m wakes.lut_bench

# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

netlists: $(NETLISTS) $(SIZES_TCL)

# One run writes every netlist and the layout sizes. The environment is
# order-only, because a copy of the tree with new file times must not
# rebuild it.
$(NETLISTS) $(SIZES_TCL) &: $(SIZES) $(wildcard cells/templates/*.spice.j2) cells/otp16.spice \
                            wakes/cells.py wakes/sizes.py | $(PACKAGES)
	$(PYTHON) -m wakes.cells --sizes $(SIZES) --out $(BUILD)/cells --tcl $(SIZES_TCL)

# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

layout: $(GDS)

# Magic exits 0 after a Tcl error, so the GDS is removed first and
# must exist afterwards.
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl $(SIZES_TCL) | kit
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "no layout written for $*"; exit 1; }
	@grep -E "^$* (cell|size) " $(@D)/$*.log || true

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

# two workers, the cores of the CI machine
TEST_JOBS := 2

test: netlists rtl $(LUT) $(PACKAGES)
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

check-sizes: $(LUT)
	$(WAKES) size --check

# Only cells that hold a fuse link, because the check fails a layout
# without one.
check-fuse-well: $(FUSE_GDS) $(PACKAGES)
	$(PYTHON) -m wakes.fuse_well $(FUSE_GDS)

# The head shares of the sizing inputs against the mesh of the built bit
# cell at 0.02 um, brought to 0.01 um by the offset that wakes.mesh holds.
check-heads: $(FUSE_GDS) $(PACKAGES)
	$(PYTHON) -m wakes.mesh $(FUSE_GDS) --check design/otp16_inputs.toml

signoff: netlists layout rtl $(PACKAGES)
	signoff run $(CONFIG)

check-fuse-hand: netlists $(PACKAGES)
	$(PYTHON) -m wakes.fuse $(BUILD)/signoff/otp16/spec/values.csv

check-program-hand: netlists rtl $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.program_hand $(BUILD)/signoff/otp16/spec/values.csv

check-trip-sweep: netlists $(PACKAGES)
	$(PYTHON) -m wakes.trip_sweep $(BUILD)/signoff/otp16/spec/values.csv

check-trip-hand: netlists $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.trip_hand

check-trip-mismatch: netlists $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.trip_mismatch

# The tool beside the trip and program benches, run here at the five
# corners. The fault trip_sign_inverted runs it in a copy of the project
# before any sign-off report exists, so the comparison with the sign-off
# figures is a target of its own.
check-agreement: netlists rtl $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.agree --simulate $(BUILD)/agree

check-agreement-signoff: netlists $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.agree --values $(BUILD)/signoff/otp16/spec/values.csv \
	    --report $(BUILD)/signoff/otp16/report.json

# Each wire and cut of the program path in both cells against the DC
# figures of the technology LEF, at the largest program current that the
# sizing predicts on the schematic for the committed sizes, rounded up to
# a whole mA. The finger counts of the layouts must be those of the sizes.
check-density: $(GDS) $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.density $(GDS) --sizes $(SIZES) --lut $(BUILD)/lut \
	    --limits signoff/otp16.limits.toml

check: layout rtl test check-fuse-well check-heads check-density check-sizes check-trip-hand check-trip-mismatch \
       check-agreement signoff check-fuse-hand check-program-hand check-trip-sweep \
       check-agreement-signoff

# ------------------------------------------------------------------
# Studies, outside CI
# ------------------------------------------------------------------

CROSSINGS    := ss_res_low ff_res_high sf_res_high fs_res_low tt_res_low tt_res_high ss_cold
ACCESS_RUNS  := 4
ACCESS_STUDY := $(BUILD)/study/crossings_access.txt

# The access bench prints no access time yet, so signoff sim exits 1 on
# it. That run passes only when every row it prints is met except
# access_time, which must be unmeasured in all its runs, and peak_current
# holds a value from each of its two supplies and two temperatures.
study-crossings: netlists layout rtl $(PACKAGES)
	@mkdir -p $(BUILD)/study
	for corner in $(CROSSINGS); do \
	    signoff sim studies/crossings.toml fuse --corner $$corner || exit 1; \
	    signoff sim studies/crossings.toml program --corner $$corner --schematic || exit 1; \
	    signoff sim studies/crossings.toml trip --corner $$corner --schematic || exit 1; \
	    if signoff sim studies/crossings.toml access --corner $$corner --schematic > $(ACCESS_STUDY) 2>&1; \
	    then cat $(ACCESS_STUDY); \
	    else cat $(ACCESS_STUDY); \
	        grep -q "^row access_time, not measured: $(ACCESS_RUNS) of $(ACCESS_RUNS) runs gave no value" \
	            $(ACCESS_STUDY) || { echo "access bench failed at $$corner"; exit 1; }; \
	        ! grep "^row " $(ACCESS_STUDY) | grep -v "^row access_time, not measured" | grep -v ", met " \
	            || { echo "access bench missed a row at $$corner"; exit 1; }; \
	    fi; \
	    grep -q "^row peak_current, met on the schematic: .*; $(ACCESS_RUNS) values from" $(ACCESS_STUDY) \
	        || { echo "access bench gave no peak current at every condition of $$corner"; exit 1; }; \
	done

# Wire resistance of the fuse heads in the bit cell, then a 2-D mesh of
# each head from the layout beside it, split by element and checked at two
# resistor corners. Both feed [program.heads] of design/otp16_inputs.toml.
study-heads: netlists layout $(PACKAGES)
	signoff extract studies/heads.toml efuse_bit --out $(BUILD)/study/heads --to $(BUILD)/study/heads
	$(PYTHON) -m wakes.heads $(BUILD)/study/heads/efuse_bit.spice
	$(PYTHON) -m wakes.mesh $(BUILD)/layout/efuse_bit.gds --extracted $(BUILD)/study/heads/efuse_bit.spice

# the same check as check-density, kept under its earlier name
study-density: check-density

study-devices: netlists layout
	for corner in tt ss ff sf fs; do \
	    signoff sim studies/devices.toml devices --corner $$corner || exit 1; \
	done

# Mismatch spread of the trip with more samples than the sign-off draws.
# Each run empties its spec folder, so the values of each corner are
# kept under build/study.
study-mismatch: netlists $(PACKAGES)
	@mkdir -p $(BUILD)/study
	for corner in tt ss ff sf fs; do \
	    signoff sim $(CONFIG) trip --corner $$corner --schematic --samples 40 || exit 1; \
	    cp $(BUILD)/signoff/otp16.sim.trip/spec/values.csv $(BUILD)/study/mismatch_$$corner.csv; \
	done

study-sense-standby: netlists
	for corner in tt ss ff sf fs; do \
	    signoff sim studies/sense_standby.toml sense_standby --corner $$corner \
	        --at vdd=1.98,5.0 --at temp=125 || exit 1; \
	done

# Level of WERP that raises the program word line at the 5.0 V program
# supply, at both program temperatures.
study-werp-level: netlists
	for corner in tt ss ff sf fs; do \
	    signoff sim studies/werp_level.toml werp_level --corner $$corner --schematic \
	        --at vdd=5.0 --at temp=0,125 || exit 1; \
	done

# Program current of the far bit at ss and fs, 125 C, with the fuse heads
# of the sizing inputs and a met3 estimate of SL and the VSS return in
# series, once as drawn and once with that bit's MN1 halved.
study-program-heads: netlists layout rtl $(PACKAGES)
	$(PYTHON) -m wakes.program_heads --out $(BUILD)/study/program_heads

# Finger counts and area of each way to the far-bit margin, from the
# sizing and the drawn cells.
study-program-options: layout $(LUT) $(PACKAGES)
	$(PYTHON) -m wakes.program_options

study-program: netlists $(PACKAGES)
	for corner in tt ss ff sf fs; do \
	    for temp in 0 125; do \
	        signoff sim studies/program.toml program_sweep --corner $$corner --at temp=$$temp || exit 1; \
	    done; \
	done

clean:
	rm -rf $(BUILD)
