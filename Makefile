# ------------------------------------------------------------------------------
# Makefile   lavref benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/lavref.toml
RUNS    := runs/lavref_runs.toml
SIGNOFF := signoff

.PHONY: all test measure-tests signoff openloop zero kick crossings mc300 clean

# enable bench at typical
all:
	$(SIGNOFF) sim $(CONFIG) enable --corner tt

# measurement tests, then the whole sign-off
test: measure-tests signoff

measure-tests:
	tclsh tests/wake_test.tcl
	tclsh tests/measure_test.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# core alone: loop current where ZA = ZB, with ideal branch currents
openloop:
	$(SIGNOFF) sim $(RUNS) openloop --corner tt

# loop zero: ZA and ZB against GP with the loop opened
zero:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(RUNS) zero --corner $$corner; done

# start-up at the hard corners: EN rise and a 100 us supply ramp
kick:
	for corner in ss_cold tt_low ss_hot_low; do \
	  $(SIGNOFF) sim $(RUNS) enable --corner $$corner; \
	  $(SIGNOFF) sim $(RUNS) ramp100u --corner $$corner; \
	done

# shortest benches at the crossings of the specification's ranges
crossings:
	for corner in ss_hot_low ff_cold_high ff_hot_low sf_tt fs_tt tt_low_hot tt_high_cold ven_low ss_cold_low_rc ff_hot_high_rc; do \
	  for bench in enable pd stab; do $(SIGNOFF) sim $(RUNS) $$bench --corner $$corner; done; \
	done

# 300 mismatch samples at typical
mc300:
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 300

clean:
	rm -rf build
