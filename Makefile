PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: install library library-ci gates-ci test signoff bench clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	$(PYTHON) -m zapincap.cli build --sample all --jobs $(JOBS)
	$(PYTHON) -m zapincap.cli validate --sample all --jobs $(JOBS)

library-ci:
	$(PYTHON) -m zapincap.cli build --sample ci --jobs $(JOBS)

gates-ci:
	$(PYTHON) -m zapincap.cli validate --sample ci

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) library-ci
	$(MAKE) gates-ci
	$(MAKE) signoff

signoff:
	cat signoff/pending
	signoff run signoff/own_cells.toml
	signoff run signoff/kit_cells.toml

bench: install
	$(PYTHON) -m zapincap.cli bench

clean:
	rm -rf build
