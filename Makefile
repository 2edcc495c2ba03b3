# Build and sign-off of kokon-tune; `make` does it all, `make test` runs the tests

PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

SIZING := design/cdc.toml
CELLS := cdac switches drivers comparator
NETLISTS := $(CELLS:%=cells/%.spice)
BENCHES := linearity switches drivers comparator kickback
BENCH_DECKS := $(BENCHES:%=benches/%.sp) benches/comparator_sample.sp
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all env netlists gds check-layout check-coupling model trim-check calculations calculations-comparator mc crossings signoff test test-ranking clean
.DELETE_ON_ERROR:

all: signoff

env: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(NETLISTS) $(BENCH_DECKS)

cells/%.spice: $(SIZING) src/kokon_tune/templates/%.spice.j2 src/kokon_tune/netlist.py src/kokon_tune/sizing.py src/kokon_tune/blocks.py | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) build --cell $*

benches/%.sp: $(SIZING) src/kokon_tune/templates/benches/%.spice.j2 src/kokon_tune/templates/benches/difference.j2 src/kokon_tune/netlist.py src/kokon_tune/spice.py src/kokon_tune/sizing.py $(wildcard src/kokon_tune/benches/*.py) | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) build --bench $*

# the comparator bench's sample form, which its mismatch samples run
benches/comparator_sample.sp: benches/comparator.sp
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) build --bench comparator_sample

# klayout runs its own Python, so the layout needs no environment. Each run gets
# its own TMPDIR because the kit's PCell library writes fixed file names there.
gds: $(LAYOUTS)

build/gds/%.gds: $(SIZING) src/kokon_tune/layout/%.py src/kokon_tune/layout/layers.py src/kokon_tune/layout/drawing.py src/kokon_tune/placement.py src/kokon_tune/sizing.py src/kokon_tune/blocks.py
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r src/kokon_tune/layout/$*.py -rd sizing=$(SIZING) -rd output=$@

check-layout: build/gds/cdac.gds | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) check-layout $<

# each comparator output's coupling to both latch nodes and both pair drains, on the extracted cell
check-coupling: build/gds/comparator.gds cells/comparator.spice | env
	signoff extract signoff/cdc.toml comparator
	$(PYTHON) -m kokon_tune.cli check-coupling build/extracted/comparator.spice

# equation model: code table and screens, then the proof against ngspice
model: | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) model
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) prove

# the committed bridges must be the trim's fixed point on the extracted array
trim-check: netlists gds | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) trim --check

# the switches and drivers benches against second calculations on the extracted cells
calculations: netlists gds | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) calculations

# the comparator's noise sources, offset and noise against second calculations, outside CI
calculations-comparator: | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) calculations --block comparator

# Linearity at both capacitance extremes and the comparator's offset at typical, 200
# mismatch samples each, too long for CI. The seeds start at 1001, well away from the
# 1 to 40 that signoff draws.
mc: netlists gds | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) mc --samples 200 --seed 1001

# the blocks' benches at the crossings of the corners, outside CI, into doc/crossings.rst
crossings: netlists gds | env
	$(PYTHON) -m kokon_tune.cli --sizing $(SIZING) crossings --output doc/crossings.rst

signoff: netlists gds check-layout check-coupling
	signoff run signoff/cdc.toml

# The worker tests need PostgreSQL: KOKON_TUNE_POSTGRES names a server, or one is started for the run.
test: env
	@if [ -n "$$KOKON_TUNE_POSTGRES" ]; then $(PYTHON) -m pytest -q; else \
	  folder=$$(mktemp -d /tmp/kokon-tune-postgres.XXXXXX) && \
	  url=$$(scripts/postgres start $$folder 55433) || exit 1; \
	  KOKON_TUNE_POSTGRES=$$url $(PYTHON) -m pytest -q; status=$$?; \
	  scripts/postgres stop $$folder; rm -rf $$folder; exit $$status; fi

# the ranking tests on this tree's own sources, which the min_for_max fault patches
test-ranking: | env
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_ranking.py

clean:
	rm -rf build
