DESIGN := designs/gilbert_mixer.toml
SIZED := build/sizing/gilbert_mixer.json
SIZING ?= $(SIZED)
ARRAYS := quad_array gm_array
PYTHON ?= python3
CARGO ?= cargo
TOOL := target/release/kunquadsizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

SPICE := $(ARRAYS:%=build/spice/%.spice)
GDS := $(ARRAYS:%=build/gds/%.gds)

.PHONY: all size netlist layout gates parasitics devices check test test-tool test-checks test-tech check-layout check-extracted check-extracted-benches signoff check-prediction check-commutation clean

all: netlist layout

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

# SIZING
# the limits and test conditions come from the locked limits file
size: $(SIZED)

$(SIZED): $(TOOL) $(DESIGN) tech/sky130/devices.toml signoff/gilbert_mixer.limits.toml
	$(TOOL) size $(DESIGN) --out $(dir $@)

netlist: $(TOOL) $(SIZING)
	$(TOOL) netlist $(SIZING) --out build/spice

layout: $(TOOL) $(SIZING)
	$(TOOL) layout $(SIZING) --out build/gds

gates: $(TOOL) $(SIZING)
	$(TOOL) gates $(SIZING)

parasitics: $(TOOL) $(SIZING)
	$(TOOL) parasitics $(SIZING) --json build/parasitics.json

# DEVICE TABLE
# The table is committed with its generator and rebuilt only on request, because checkout times
# would otherwise decide whether a clean clone reruns the characterisation.
devices:
	$(PYTHON) tech/sky130/characterise.py --out tech/sky130/devices.toml --scratch build/characterise

# CHECKS
check: test check-layout signoff check-extracted check-extracted-benches check-prediction check-commutation

test: test-tool test-checks test-tech

test-tool:
	$(CARGO) test --release --locked

test-checks:
	$(PYTHON) -m pytest -q tests/checks tests/post tests/studies tests/netlists

test-tech:
	$(PYTHON) -m pytest -q tests/tech

check-layout: netlist layout gates
	@for array in $(ARRAYS); do \
	  $(PYTHON) checks/centroid.py --gds build/gds/$$array.gds --spice build/spice/$$array.spice \
	    --cell $$array --ground VSS --max-fraction 0.1 || exit 1; \
	  $(PYTHON) checks/current_density.py --gds build/gds/$$array.gds --spice build/spice/$$array.spice \
	    --sizing $(SIZING) --cell $$array --ground VSS --max-fraction 0.5 || exit 1; \
	done

# EXTRACTED ARRAYS
# the netlists with wire resistance of the sign-off run just made
EXTRACTED := build/signoff/gilbert_mixer/netlists

check-extracted: signoff parasitics
	$(PYTHON) checks/parasitics.py --json build/parasitics.json \
	  $(foreach array,$(ARRAYS),--netlist $(array)=$(EXTRACTED)/$(array).spice)
	$(PYTHON) checks/pair_balance.py --netlist $(EXTRACTED)/quad_array.spice --cell quad_array \
	  --pair IFP_INT:IFN_INT --pair LOP:LON --pair A:B --mirror A:B,LOP:LON --feedthrough LOP:LON/IFP_INT:IFN_INT
	$(PYTHON) checks/pair_balance.py --netlist $(EXTRACTED)/gm_array.spice --cell gm_array \
	  --pair A:B --pair RF_GP:RF_GN --pair SA:SB --mirror A:B,RF_GP:RF_GN,SA:SB
	$(PYTHON) benches/arrays/tail_drop.py --extracted $(EXTRACTED)/gm_array.spice \
	  --schematic build/spice/gm_array.spice --run-dir build/benches/tail_drop --current-ma 0.8 --corner tt --max-drop-mv 2

# EXTRACTED BENCHES
# the conversion bench on the block with the lumped arrays, in the run folders of the sign-off just made
STUDY := build/studies/extracted_arrays

check-extracted-benches: signoff
	$(PYTHON) benches/studies/extracted_arrays.py --corners tt,ff_hot_1v89 --benches conversion --samples 0 \
	  --templates build/signoff/gilbert_mixer/spec --jobs 2 --out $(STUDY)

# SIGN-OFF
# signoff exits 0 on OPEN, so the verdict line is read as well
signoff: netlist layout
	@echo "open items (signoff/pending):"; sed -e '/^#/d' -e 's/^/  /' signoff/pending
	signoff run signoff/gilbert_mixer.toml -v 2>&1 | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# PREDICTION
# the sizer's figures at every corner against an operating point and the conversion run of the sign-off just made
check-prediction: signoff check-extracted-benches
	$(PYTHON) checks/prediction.py --sizing $(SIZING) --schematic build/spice/gilbert_mixer.spice \
	  --limits signoff/gilbert_mixer.limits.toml --config signoff/gilbert_mixer.toml \
	  --conversion build/signoff/gilbert_mixer/spec --extracted $(STUDY)/spec --run-dir build/prediction \
	  --pending signoff/pending \
	  --row kunquadsizer:sizer:prediction --formula-row kunquadsizer:miss:cgs_formula

# COMMUTATION
# the quad alone at the sizer's three widths, nominal case only, against its commutation efficiency
check-commutation: size netlist
	$(PYTHON) benches/studies/quad_alone.py --widths --check --jobs 2 --sizing $(SIZING) \
	  --schematic build/spice/gilbert_mixer.spice --scratch build/commutation

clean:
	rm -rf build target
