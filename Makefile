SIZING ?= tests/cases/arrays.json
ARRAYS := quad_array gm_array
PYTHON ?= python3
CARGO ?= cargo
TOOL := target/release/kunquadsizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

SPICE := $(ARRAYS:%=build/spice/%.spice)
GDS := $(ARRAYS:%=build/gds/%.gds)

.PHONY: all netlist layout check test test-tool test-checks check-layout signoff clean

all: netlist layout

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(TOOL)
	$(TOOL) netlist $(SIZING) --out build/spice

layout: $(TOOL)
	$(TOOL) layout $(SIZING) --out build/gds

# CHECKS
check: test check-layout signoff

test: test-tool test-checks

test-tool:
	$(CARGO) test --release --locked

test-checks:
	$(PYTHON) -m pytest -q tests/checks

check-layout: netlist layout
	@for array in $(ARRAYS); do \
	  $(PYTHON) checks/centroid.py --gds build/gds/$$array.gds --spice build/spice/$$array.spice \
	    --cell $$array --ground VSS --max-fraction 0.1 || exit 1; \
	done

# SIGN-OFF
# signoff exits 0 on OPEN, so the verdict line is read as well
signoff: netlist layout
	@echo "open items (signoff/pending):"; sed -e '/^#/d' -e 's/^/  /' signoff/pending
	signoff run signoff/gilbert_mixer.toml -v 2>&1 | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build target
