# ------------------------------------------------------------------------------
# Makefile   lavref benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/lavref.toml
CORE    := signoff/lavref_core.toml
SUPPORT := signoff/lavref_support.toml
MACRO   := signoff/lavref_macro.toml
TRIM    := signoff/lavref_trim.toml
RUNS    := runs/lavref_runs.toml
TRIM_RUNS := runs/lavref_trim_runs.toml
SIGNOFF := signoff
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all test measure-tests model-tests layout signoff plots curves datasheet openloop zero kick crossings mc300 mc_corners escape_corners model-corners duty trim_crossings trim_mc_corners trim_tc_codes clean

# drawn blocks, then the enable bench at typical on their extraction
all: layout
	$(SIGNOFF) sim $(CONFIG) enable --corner tt

# measurement and model tests, the layout, then the whole sign-off
test: measure-tests model-tests layout signoff

measure-tests:
	tclsh tests/wake_test.tcl
	tclsh tests/dip_test.tcl
	tclsh tests/measure_test.tcl
	tclsh tests/trim_test.tcl
	tclsh tests/tstep_test.tcl

# model and fit tests, Verilator build in build/model_test
model-tests:
	tclsh tests/model_test.tcl

# drawn cells and the macro into build/layout, Magic's logs beside them
layout:
	mkdir -p build/layout
	for part in lavref_core lavref_support lavref; do \
	  $(MAGIC) layout/$$part.tcl > build/layout/magic_$$part.log 2>&1 || { tail -20 build/layout/magic_$$part.log; exit 1; }; \
	done

# every configuration, each judged even when one before it fails. lavref_trim
# runs beside the others, because its trim search at ss_m40 takes about 13
# minutes on one core, and its report follows theirs.
signoff:
	mkdir -p build
	$(SIGNOFF) run $(TRIM) > build/signoff_trim.log 2>&1 & trim=$$!; \
	status=0; \
	for config in $(CORE) $(SUPPORT) $(MACRO) $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; \
	wait $$trim || status=1; \
	cat build/signoff_trim.log; \
	exit $$status

# layout picture of the drawn macro, committed
plots: layout
	$(PYTHON) layout/plot_layout.py doc/lavref.png build/layout/lavref.gds

# Typical curves and the datasheet from the run folders of a make test in
# RUN_ROOT (this checkout or a clean clone), committed. matplotlib goes into a
# virtual environment under build.
RUN_ROOT ?= .
VENV     := build/venv
curves:
	test -x $(VENV)/bin/python || { python3 -m venv $(VENV) && $(VENV)/bin/pip install -q matplotlib; }
	$(VENV)/bin/python doc/plot_curves.py $(RUN_ROOT)/build/signoff/lavref/spec doc

datasheet:
	$(MAKE) -C $(RUN_ROOT) duty
	tclsh doc/datasheet.tcl $(RUN_ROOT)

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# core alone: loop current where ZA = ZB, with ideal branch currents
openloop: layout
	$(SIGNOFF) sim $(RUNS) openloop --corner tt

# loop zero: ZA and ZB against GP with the loop opened
zero: layout
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(RUNS) zero --corner $$corner; done

# start-up at the hard corners: EN rise and a 100 us supply ramp
kick: layout
	for corner in ss_cold tt_low ss_hot_low; do \
	  $(SIGNOFF) sim $(RUNS) enable --corner $$corner; \
	  $(SIGNOFF) sim $(RUNS) ramp100u --corner $$corner; \
	done

# shortest benches at the crossings of the specification's ranges
crossings: layout
	for corner in ss_hot_low ff_cold_high ff_hot_low sf_tt fs_tt tt_low_hot tt_high_cold ven_low ss_cold_low_rc ff_hot_high_rc; do \
	  for bench in enable pd stab dip escape; do $(SIGNOFF) sim $(RUNS) $$bench --corner $$corner; done; \
	done

# 300 mismatch samples at typical
mc300: layout
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 300

# 50 mismatch samples of the EN rise at the two extreme corners
mc_corners: layout
	for corner in ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) mc --corner $$corner --samples 50; done

# 30 mismatch samples started from the high state at the two extreme corners
escape_corners: layout
	for corner in ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) escape --corner $$corner --samples 30; done

# model bench at the three corners, one run folder for duty
model-corners: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/work/model -j 1

# model alone under EN duty cycling, from the model parameters of the last
# make test (or DUTY_RUNS=build/work/model/spec/model after model-corners),
# table in build/lavref_duty.csv
DUTY_RUNS ?= build/signoff/lavref/spec/model
duty:
	tclsh model/duty.tcl $(DUTY_RUNS)

# ------------------------------------------------------------------------------
# Runs of lavref_trim outside CI
# ------------------------------------------------------------------------------

# shortest benches at the crossings of the wide range, at code 8
trim_crossings: layout
	for corner in ss_85_low ff_m40_high tt_m40 tt_85 ff_85; do \
	  for bench in enable pd stab dip trim; do $(SIGNOFF) sim $(TRIM_RUNS) $$bench --corner $$corner --samples 0 --out build/work/trim_crossings/$$corner/$$bench; done; \
	done

# 30 mismatch samples of the trim search at the two extreme corners
trim_mc_corners: layout
	for corner in ss_m40 ff_85; do $(SIGNOFF) sim $(TRIM) trim --corner $$corner --samples 30 --out build/work/trim_mc/$$corner; done

# temperature sweep at codes 0 and 15 at every corner
trim_tc_codes: layout
	for corner in tt ss_m40 ff_85 sf fs; do $(SIGNOFF) sim $(TRIM) tc --corner $$corner --at code=0,15 --out build/work/trim_tc/$$corner; done

clean:
	rm -rf build
