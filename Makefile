PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/boxkey.toml

.PHONY: all filter test pytest signoff

all: filter

# the filter at the typical corner
filter:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the open list is printed even when sign-off fails
signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending, the open items:"; cat signoff/pending; exit $$status
