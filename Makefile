PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

.PHONY: build sim-typ wake leakage test pytest signoff clean

build: build/sequencer.spice

build/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib yosys -q -l build/synth.log -c scripts/synth_sequencer.tcl

build/sequencer.spice: build/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice --top sequencer \
	  --ports "clk rst_n cds_hold lpf_bypass valid vdd vss" --out $@

sim-typ: build
	signoff sim signoff/fosse_chop.toml channel --corner typ

wake: build
	signoff sim signoff/fosse_chop.toml wakeup --corner typ

benches/cell_leakage.sp: benches/cell_leakage_states.txt scripts/leakage_deck.py
	$(PYTHON) scripts/leakage_deck.py $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

leakage: benches/cell_leakage.sp
	signoff sim signoff/fosse_chop.toml cell_leakage --corner fast_hot

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
