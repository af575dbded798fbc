# ----------------------------------------------------------------------------
# Makefile   Views, sign-off and tests of daeslope
# ----------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/fine_11b.toml

.PHONY: all size compare views signoff test last characterise clean

all: views signoff

size:
	$(PYTHON) -m daeslope size $(SPEC)

compare: views
	$(PYTHON) -m daeslope compare $(SPEC)

views:
	$(PYTHON) -m daeslope build $(SPEC)

signoff: views
	signoff run signoff/fine.toml

# The unit tests run beside the sign-off, so that neither leaves a core idle;
# their report follows the sign-off's.
test: views
	@$(PYTHON) -m pytest -q > build/pytest.out 2>&1 & tests=$$!; \
	signoff run signoff/fine.toml; signed=$$?; \
	wait $$tests; passed=$$?; \
	echo; echo "---- pytest ----------------------------------------------------------------"; \
	cat build/pytest.out; \
	[ $$signed -eq 0 ] && [ $$passed -eq 0 ]

# Long forms outside CI: the dense staircase, the full convert bench and the
# dense ramp with the model's mismatch samples at every corner. The ramp reads
# the comparator offset of the last sign-off run from build/signoff.
JOBS      ?= 2
RAMP_JOBS ?= 2
OUT       ?= build/characterise

# Each point's L and top code, from the calibrate form of the convert bench,
# into daeslope/fine/last.toml: the corners at their own supply, at 1.8 V for
# the energy row, and the crossings. Run again after every change of the layout.
ENERGY_CORNERS = ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS      = sf_hot_low,fs_cold_high,ff_hot_low,ss_cold_high,tt_passives_high

# A point whose calibration residue reaches the line's end fails its run but
# still prints its clipped L, so the runs' verdicts are left to --write-last,
# which refuses a run without its L.
last: views
	-signoff sim signoff/fine.toml calibrate -j $(JOBS) --out $(OUT)/calibrate
	-signoff sim signoff/fine.toml calibrate -j $(JOBS) --at vdd=1.8 --corner $(ENERGY_CORNERS) --out $(OUT)/calibrate_1v8
	-signoff sim signoff/crossings.toml calibrate -j $(JOBS) --corner $(CROSSINGS) --out $(OUT)/calibrate_crossings
	rm -f daeslope/fine/last.toml
	$(PYTHON) -m daeslope.fine.convert --write-last $(OUT)/calibrate/spec/calibrate
	$(PYTHON) -m daeslope.fine.convert --write-last $(OUT)/calibrate_1v8/spec/calibrate
	$(PYTHON) -m daeslope.fine.convert --write-last $(OUT)/calibrate_crossings/spec/calibrate

characterise: views
	signoff sim signoff/fine.toml staircase_dense -j $(JOBS) --out $(OUT)/staircase
	signoff sim signoff/fine.toml convert_full -j $(JOBS) --out $(OUT)/convert
	RAMP_JOBS=$(RAMP_JOBS) signoff sim signoff/fine.toml ramp_dense -j $(JOBS) --out $(OUT)/ramp

clean:
	rm -rf build spec
