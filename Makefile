PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all converter corners crossings setup test signoff check decks clean

all: converter

converter:
	signoff sim signoff/adc.toml converter --corner tt

corners:
	signoff sim signoff/adc.toml converter --corner ss_cold --samples 0
	signoff sim signoff/adc.toml converter --corner ff_hot --samples 0

# outside CI: the shortest bench of each block at the crossings of the supply, temperature and process ranges
crossings: setup
	signoff run long/crossings.toml

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in signoff ngspice iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

decks:
	$(PYTHON) benches/generate.py

clean:
	rm -rf build
