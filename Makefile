# The library and its Python packages live in a virtual environment in the clone, made from
# pyproject.toml by the first make and again whenever pyproject.toml changes. PYTHON=python3 on the
# command line uses an environment of your own instead.
VENV := .venv
PYTHON_FOR_VENV ?= python3
ifeq ($(origin PYTHON),undefined)
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/pyproject.toml
endif
KIT := ihp-sg13g2
BLOCKS := opamp opamp_compact sampler
CORES := $(shell nproc)
CONFIGS := signoff/sampler.toml signoff/opamp.toml signoff/opamp_compact.toml signoff/arrays.toml
SOURCES := blocks.opamp.cells blocks.sampler.cells tests/cases/arrays.py tests/cases/opamp_variants.py tests/cases/sampler_variants.py \
	tests/cases/routes.py

.PHONY: all kit layouts check checks test signoff pending probe clean sizing sizing-compact characterise check-sizing check-klayout-lvs \
	picture mc range datasheet check-datasheet check-rings check-patterns probe-sizings model crossings check-rules check-sampler-model

all: layouts

# the kit is looked for before anything is written
kit:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; set it to the folder that holds the $(KIT) kit" >&2; exit 2; }
	@test -d "$$PDK_ROOT/$(KIT)" || { echo "make: PDK_ROOT is $$PDK_ROOT, which holds no $(KIT) kit" >&2; exit 2; }

# the copy of pyproject.toml in the environment says what it was made from
$(VENV)/pyproject.toml: pyproject.toml | kit
	rm -rf $(VENV)
	$(PYTHON_FOR_VENV) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	cp pyproject.toml $@

# the op-amp's benches and the track-and-hold are copied with opamp_compact in place of opamp
layouts: kit $(SETUP)
	$(PYTHON) -m spurtile.build $(SOURCES) --out build
	$(PYTHON) -m tools.bench_copies benches/opamp/*.sp benches/sampler/th.sp --cell opamp_compact \
		--out build/benches/opamp_compact

# sizing is rerun only on request; make builds from the committed blocks/*/sizing.toml
sizing: kit $(SETUP)
	$(PYTHON) -m blocks.opamp.sizing --out build/sizing/opamp.toml --work build/sizing/opamp
	$(PYTHON) -m blocks.sampler.sizing --out build/sizing/sampler.toml --work build/sizing/sampler

# the compact op-amp's search for least area, on four workers
sizing-compact: kit $(SETUP)
	$(PYTHON) -m blocks.opamp.compact --out build/sizing/opamp_compact.toml --work build/sizing/opamp_compact

characterise: kit $(SETUP)
	$(PYTHON) -m spurtile.sizing.characterise --limits signoff/opamp.limits.toml --out build/sizing/devices.toml \
		--work build/sizing/characterise

check-sizing: layouts
	$(PYTHON) -m spurtile.checks.offset_rule build/spice/opamp.spice
	$(PYTHON) -m spurtile.checks.offset_rule build/spice/opamp_compact.spice

check-klayout-lvs: layouts
	$(PYTHON) -m spurtile.checks.klayout_lvs $(BLOCKS)

check-rings: layouts
	$(PYTHON) -m spurtile.checks.rings $(SOURCES) --build build

# LU.b and the wide-metal spacing, measured on every built cell with the kit's layer map
check-rules: layouts
	$(PYTHON) -m spurtile.checks.rules build/gds/*.gds --workers $(CORES)

# draws its own patterns into build/patterns, so it needs no other build
check-patterns: kit $(SETUP)
	$(PYTHON) -m spurtile.checks.patterns tests/cases/patterns/patterns.py --out build/patterns

# the datasheets' pictures of the layouts, which are committed
picture: layouts
	$(PYTHON) -m tools.picture build/gds/opamp.gds opamp --out doc/opamp_layout.png --width 1200
	$(PYTHON) -m tools.picture build/gds/opamp_compact.gds opamp_compact --out doc/opamp_compact_layout.png --width 900
	$(PYTHON) -m tools.picture build/gds/sampler.gds sampler --out doc/sampler_layout.png --width 1200

# the offset row with 300 mismatch samples, outside CI: the op-amp at every corner, and the compact op-amp
# at the corner of its worst offset in its own signoff run; runs land in build/signoff/NAME.sim.dc
mc: layouts
	signoff sim signoff/opamp.toml dc --samples 300
	corner=$$($(PYTHON) -m tools.worst_corner build/signoff/opamp_compact/report.json offset) && \
		signoff sim signoff/opamp_compact.toml dc --samples 300 --corner $$corner

# both op-amps as followers at nine input levels across 0.4 V to 0.9 V, outside CI
RANGE_LEVELS := 0.4,0.4625,0.525,0.5875,0.65,0.7125,0.775,0.8375,0.9
range: layouts
	signoff sim signoff/opamp.toml range --at vin=$(RANGE_LEVELS)
	signoff sim signoff/opamp_compact.toml range --at vin=$(RANGE_LEVELS)

# The datasheet names the commit of its runs, so it is made only from a tree without changes.
datasheet: kit $(SETUP)
	@test -z "$$(git status --porcelain)" || { echo "datasheet: commit the changes first, the datasheet names the commit of its runs" >&2; exit 1; }
	$(MAKE) layouts
	signoff run signoff/opamp.toml
	signoff run signoff/opamp_compact.toml
	$(MAKE) mc range
	$(PYTHON) doc/make_datasheet.py --run build/signoff/opamp --mc build/signoff/opamp.sim.dc \
		--compact-run build/signoff/opamp_compact --compact-mc build/signoff/opamp_compact.sim.dc \
		--range-wide build/signoff/opamp.sim.range --range-compact build/signoff/opamp_compact.sim.range \
		--commit $$(git rev-parse --short HEAD)

# The model and the crossing study name the commit of their runs, so they too are made only from a
# tree without changes. Neither runs in CI.
model: kit $(SETUP)
	@test -z "$$(git status --porcelain)" || { echo "model: commit the changes first, the model names the commit of its run" >&2; exit 1; }
	$(MAKE) layouts
	signoff run signoff/opamp.toml
	$(PYTHON) -m blocks.opamp.model --run build/signoff/opamp --commit $$(git rev-parse --short HEAD)
	signoff run signoff/sampler.toml --only spec
	$(PYTHON) -m blocks.sampler.model --run build/signoff/sampler --commit $$(git rev-parse --short HEAD)

# the committed sampler model in the ron and th benches at tt, against this build's signoff run
check-sampler-model: kit $(SETUP)
	$(PYTHON) -m blocks.sampler.model --run build/signoff/sampler --check

crossings: kit $(SETUP)
	@test -z "$$(git status --porcelain)" || { echo "crossings: commit the changes first, doc/crossings.rst names the commit of its runs" >&2; exit 1; }
	$(MAKE) layouts
	$(PYTHON) doc/make_crossings.py --commit $$(git rev-parse --short HEAD)

# the generator on this build's own run, into build/doc, so a change in signoff's report shows at once
check-datasheet: kit $(SETUP)
	$(PYTHON) doc/make_datasheet.py --run build/signoff/opamp --out build/doc/opamp.rst --bode build/doc/opamp_bode.png \
		--compact-run build/signoff/opamp_compact --compact-bode build/doc/opamp_compact_bode.png \
		--commit $$(test -z "$$(git status --porcelain 2>/dev/null)" && git rev-parse --short HEAD 2>/dev/null || echo working-tree)

test: layouts
	$(PYTHON) -m pytest -q tests

# signoff is told the cores that this process may use; left to itself it counts every core of the
# machine, and the op-amp's step bench at seven corners took 39 percent longer on two cores with eight
# simulations at a time than with two
signoff: layouts
	@status=0; for config in $(CONFIGS); do signoff run -j $(CORES) $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

probe: kit $(SETUP)
	$(PYTHON) -m tools.probe_arrays --count 60 --seed 1 --out build/probe

# the op-amp floorplan on 100 random sizings, each matched in the kit's KLayout LVS deck, and signoff's DRC
# (the kit's KLayout DRC deck) on every drawn one; a score, not a gate. BLOCK=sampler probes the sampler's
# floorplan instead, into build/probe_sizings_sampler
probe-sizings: kit $(SETUP)
	$(PYTHON) -m tools.probe_sizings --block $(or $(BLOCK),opamp) --count 100 --seed 1 --workers 4 \
		--out build/probe_sizings$(if $(filter-out opamp,$(or $(BLOCK),opamp)),_$(BLOCK))

# The test suite runs on one core beside the signoff runs; -O keeps the output of each target together,
# and -k runs the rest where one fails.
check:
	@status=0; $(MAKE) -j2 -k -O checks || status=1; $(MAKE) check-datasheet check-sampler-model || status=1; exit $$status

checks: test signoff check-sizing check-klayout-lvs check-rings check-patterns check-rules

clean:
	rm -rf build
