PYTHON ?= python3
BLOCKS := opamp
CONFIGS := signoff/opamp.toml signoff/sampler.toml signoff/arrays.toml

.PHONY: all layouts check test signoff pending probe clean

all: layouts

layouts:
	$(PYTHON) -m spurtile.build blocks.opamp.cells tests/cases/arrays.py --out build

test: layouts
	$(PYTHON) -m pytest -q tests

signoff: layouts
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

probe:
	$(PYTHON) -m tools.probe_arrays --count 60 --seed 1 --out build/probe

check: test signoff

clean:
	rm -rf build
