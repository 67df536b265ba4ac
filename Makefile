PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/boxkey.toml
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all filter plot test pytest signoff layout rules

all: filter

# the filter at the typical corner
filter:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0

# doc/response_tt.png, from the ac testbench at tt
plot:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(PYTHON) doc/plot_response.py build/signoff/boxkey.sim.ac/spec/ac/tt/ac.txt doc/response_tt.png

# build/layout/core.gds, from the kit's PCells
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py -rd gds=build/layout/core.gds

# LU.b and the wide-metal spacings on the drawn core (make layout draws it)
rules:
	$(PYTHON) layout/rules.py build/layout/core.gds core

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the open list is printed even when sign-off fails
signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending, the open items:"; cat signoff/pending; exit $$status
