# buslessclamp build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CARGO ?= cargo
SIGNOFF ?= signoff
STAGE := tools/stage
PYTHON_PACKAGES := build/python

BCGEN := generator/target/release/bcgen
SOURCES := generator/Cargo.toml generator/Cargo.lock $(wildcard generator/src/*.rs)

.PHONY: all cells lef python test test-generator test-benches signoff pending study-review2 study-change-l018 study-sizing study-sizing2 clean

all: cells

$(BCGEN): $(SOURCES)
	@command -v $(CARGO) >/dev/null || { echo "make: $(CARGO) is not on PATH; install Rust with cargo" >&2; exit 1; }
	cd generator && $(CARGO) build --release --locked

# layouts and abstracts
cells: $(BCGEN)
	$(BCGEN) --out build all

# renew the committed LEF after a layout change
lef: cells
	cp build/lef/*.lef lef/

# pinned test packages, installed once into the build folder
python: $(PYTHON_PACKAGES)/.installed

$(PYTHON_PACKAGES)/.installed: tests/requirements.txt
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "make: $(PYTHON) is older than Python 3.11, which has tomllib" >&2; exit 1; }
	rm -rf $(PYTHON_PACKAGES)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore --no-deps --target $(PYTHON_PACKAGES) -r tests/requirements.txt
	touch $@

test: cells python
	@$(STAGE) generator $(MAKE) --no-print-directory test-generator
	@$(STAGE) benches $(MAKE) --no-print-directory test-benches
	@$(STAGE) pending $(MAKE) --no-print-directory pending
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff

test-generator:
	cd generator && $(CARGO) test --release --locked

test-benches: python
	PYTHONPATH=$(CURDIR)/$(PYTHON_PACKAGES)$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON) -m pytest -q tests

pending:
	@echo "open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

signoff:
	$(SIGNOFF) run signoff/buslessclamp.toml

study-review2:
	$(PYTHON) study/review2/run.py

study-change-l018:
	$(PYTHON) study/change_l018/run.py

study-sizing:
	$(PYTHON) study/sizing/run.py

# the second sizing extracts the drawn cells, so it builds them first
study-sizing2: cells
	$(PYTHON) study/sizing2/run.py

clean:
	rm -rf build
