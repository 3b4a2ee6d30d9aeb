# buslessclamp build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CARGO ?= cargo
SIGNOFF ?= signoff
STAGE := tools/stage

BCGEN := generator/target/release/bcgen
SOURCES := generator/Cargo.toml generator/Cargo.lock $(wildcard generator/src/*.rs)

.PHONY: all cells lef test test-generator test-benches signoff pending study-review2 study-change-l018 study-sizing clean

all: cells

$(BCGEN): $(SOURCES)
	cd generator && $(CARGO) build --release --locked

# layouts and abstracts
cells: $(BCGEN)
	$(BCGEN) --out build all

# renew the committed LEF after a layout change
lef: cells
	cp build/lef/*.lef lef/

test: cells
	@$(STAGE) generator $(MAKE) --no-print-directory test-generator
	@$(STAGE) benches $(MAKE) --no-print-directory test-benches
	@$(STAGE) pending $(MAKE) --no-print-directory pending
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff

test-generator:
	cd generator && $(CARGO) test --release --locked

test-benches:
	$(PYTHON) -m pytest -q tests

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

clean:
	rm -rf build
