PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp
CROSSINGS := typ,ss_cold,ff_hot_low,ff_cold,ss_fast_rc,ff_slow_rc
CROSSING_BENCHES := block_chopper block_bias block_cds block_clockgen cmfb_loop dc_loop channel
MODEL_CORNERS := typ slow_cold slow_hot fast_hot
empty :=
comma := ,

.PHONY: build layout sim-typ wake leakage crossings flow logic logic-bench model datasheet test pytest signoff clean

build: build/sequencer.spice

build/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib yosys -q -l build/synth.log -c scripts/synth_sequencer.tcl

build/sequencer.spice: build/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice --top sequencer \
	  --ports "clk rst_n cds_hold lpf_bypass valid vdd vss" --out $@

layout:
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/core.py build/layout/core.gds

sim-typ: build layout
	signoff sim signoff/fosse_chop.toml channel --corner typ

wake: build layout
	signoff sim signoff/fosse_chop.toml wakeup --corner typ

benches/cell_leakage.sp: benches/cell_leakage_states.txt scripts/leakage_deck.py
	$(PYTHON) scripts/leakage_deck.py $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

leakage: benches/cell_leakage.sp
	signoff sim signoff/fosse_chop.toml cell_leakage --corner fast_hot

# every block bench and the channel at the crossings of the ranges, outside CI
crossings: build layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out build/signoff/crossings
	cat build/signoff/crossings/spec/table.md

# the sequencer through the kit's OpenROAD flow to detailed route, timed and checked (build/flow), outside CI
flow:
	flow/run.sh

# plots of the datasheet from the records of the last sign-off run
RECORDS ?= build/signoff/fosse_chop/spec
datasheet: layout
	$(PYTHON) scripts/datasheet_plots.py $(RECORDS) doc
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png

# the sequencer's logic bench and reset test, then its flow
logic: logic-bench flow

logic-bench: build
	PYTHONPATH=python $(PYTHON) -m fosse_chop.logic --out build/logic --check

# the model bench at each corner, then the model's records from its fits, outside CI; each bench
# runs its decks one after another
model: build layout
	signoff sim signoff/fosse_chop.toml model --corner $(subst $(empty) $(empty),$(comma),$(MODEL_CORNERS)) -j 1 --out build/signoff/model
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 PYTHONPATH=python $(PYTHON) -m fosse_chop.model_records build/signoff/model/spec/model $(MODEL_CORNERS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
