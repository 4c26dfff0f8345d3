PYTHON ?= python3
BLOCKS := opamp
CONFIGS := signoff/opamp.toml signoff/sampler.toml

.PHONY: all layouts check test signoff pending clean

all: layouts

layouts:
	$(PYTHON) -m spurtile.build blocks.opamp.cells --out build

test: layouts
	$(PYTHON) -m pytest -q tests

signoff: layouts
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
