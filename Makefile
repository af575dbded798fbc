# ----------------------------------------------------------------------------
# Makefile   Views, sign-off and tests of daeslope
# ----------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/fine_11b.toml

.PHONY: all size compare views signoff test characterise clean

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

characterise: views
	signoff sim signoff/fine.toml staircase_dense -j $(JOBS) --out $(OUT)/staircase
	signoff sim signoff/fine.toml convert_full -j $(JOBS) --out $(OUT)/convert
	RAMP_JOBS=$(RAMP_JOBS) signoff sim signoff/fine.toml ramp_dense -j $(JOBS) --out $(OUT)/ramp

clean:
	rm -rf build spec
