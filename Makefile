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

test: views
	$(PYTHON) -m pytest -q
	signoff run signoff/fine.toml

# Long forms outside CI: the dense staircase and the full convert bench at
# every corner
JOBS ?= 2

characterise: views
	signoff sim signoff/fine.toml staircase_dense -j $(JOBS)
	signoff sim signoff/fine.toml convert_full -j $(JOBS)

clean:
	rm -rf build spec
