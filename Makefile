SIGNOFF ?= signoff
CONFIG := signoff/boxkey.toml
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# every python step, the testbenches' own included, runs from a virtual environment that keeps the
# system's site packages (the klayout module) and takes pip where the system's python3 refuses it
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup filter plot test pytest signoff crossings monte-carlo harmonics temperature transients wire-resistance margin-mismatch datasheet layout layout_plot rules

all: filter

# the python packages, installed only when one is missing, so a fresh clone needs no other step
setup:
	@test -x $(PYTHON) || python3 -m venv --system-site-packages $(VENV)
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the filter at the typical corner
filter: setup layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0

# doc/response_tt.png, from the ac testbench at tt
plot: setup layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(PYTHON) doc/plot_response.py build/signoff/boxkey.sim.ac/spec/ac/tt/ac.txt doc/response_tt.png

# build/layout/BLOCK.gds for every block script in layout/, from the kit's PCells
# the kit's pcell loader writes a fixed file name under TMPDIR, so builds running side by side
# (the planted faults) each get their own
BLOCKS := $(filter-out draw rules,$(basename $(notdir $(wildcard layout/*.py))))
DRAW = scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$$block.py -rd gds=build/layout/$$block.gds

layout:
	@mkdir -p build/layout
	@for block in $(BLOCKS); do \
		echo "layout $$block"; \
		$(DRAW); status=$$?; rm -rf $$scratch; [ $$status -eq 0 ] || exit $$status; \
	done

# doc/layout_BLOCK.png for every block, the floorplans with their matched units lettered
layout_plot:
	@mkdir -p build/layout
	@for block in $(BLOCKS); do \
		$(DRAW) -rd png=doc/layout_$$block.png; status=$$?; rm -rf $$scratch; [ $$status -eq 0 ] || exit $$status; \
	done

# LU.b and the wide-metal spacings on every drawn block (make layout draws them)
rules: setup layout
	@for block in $(BLOCKS); do $(PYTHON) layout/rules.py build/layout/$$block.gds $$block || exit $$?; done

# pytest and the sign-off share no files, so make -j2 test runs them side by side
test: pytest rules signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# the open list is printed even when sign-off fails
# every configuration in signoff/, the drawn blocks' own before the filter's
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)

signoff: setup layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=$$?; done; \
	echo; echo "signoff/pending, the open items:"; cat signoff/pending; exit $$status

# every bench at every corner and crossing, recorded in doc/results/crossings.md
crossings: setup layout
	$(PYTHON) doc/results/crossings.py

# 200 mismatch samples of f_p, q_p and offset at tt, recorded in doc/results/monte_carlo.md
monte-carlo: setup layout
	$(PYTHON) doc/results/monte_carlo.py

# the margin testbench on 12 mismatch samples at slow_hot_low_r with the servo on, in doc/results/margin_mismatch.md
margin-mismatch: setup layout
	$(PYTHON) doc/results/margin_mismatch.py

# HD3 and gain against tone amplitude and frequency at tt and slow_hot_low_r, in doc/results/harmonics.md
harmonics: setup layout
	$(PYTHON) doc/results/harmonics.py

# f_p and q_p against temperature at 3.0, 3.3 and 3.6 V, recorded in doc/results/temperature.md
temperature: setup layout
	$(PYTHON) doc/results/temperature.py

# EN rising, a 2 Vpp burst and a supply step at three corners, recorded in doc/results/transients.md
transients: setup layout
	$(PYTHON) doc/results/transients.py

# f_p, q_p and R_i with Magic's wire resistance against the C-only sign-off netlist, in doc/results/wire_resistance.md
# the run folder holds the scratch configurations, so it must lie outside the repository
WIRE_RUN ?= $(or $(TMPDIR),/tmp)/boxkey-wire-resistance
wire-resistance: setup layout
	$(PYTHON) doc/results/wire_resistance.py --out $(WIRE_RUN)

# doc/datasheet.rst, its plots and the readme's results, from the last sign-off run and the records
datasheet: setup
	$(PYTHON) doc/datasheet.py --check || $(MAKE) signoff
	$(PYTHON) doc/datasheet.py
