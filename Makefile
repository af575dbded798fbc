# ----------------------------------------------------------------------------
# Makefile   Views, sign-off and tests of daeslope
# ----------------------------------------------------------------------------

PYTHON ?= python3
SPEC   ?= specs/fine_11b.toml

.PHONY: all size compare views signoff test clean

all: views signoff

size:
	$(PYTHON) -m daeslope size $(SPEC)

compare:
	$(PYTHON) -m daeslope compare $(SPEC)

views:
	$(PYTHON) -m daeslope build $(SPEC)

signoff: views
	signoff run signoff/fine.toml

test: views
	$(PYTHON) -m pytest -q
	signoff run signoff/fine.toml

clean:
	rm -rf build spec
