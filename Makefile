# ------------------------------------------------------------------
# Makefile    Build every view of the library and sign it off
# ------------------------------------------------------------------

CARGO   ?= cargo
SIGNOFF ?= signoff
CONFIG  := signoff/adslice.toml
ADSLICE := target/release/adslice
CELLS   := adslice_ckbuf_4 adslice_tspcq_1 adslice_plat_1 adslice_plsgen_1

# Kit cells that the datasheets compare with, characterised by make kit alone
KIT_CELLS := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1

.PHONY: all crate layout extract retention chain characterise kit views test clean

all: characterise

crate:
	$(CARGO) build --release --locked

# ------------------------------------------------------------------
# Layout, abstracts and Magic views
# ------------------------------------------------------------------

layout: crate
	$(ADSLICE) build --out build

# ------------------------------------------------------------------
# Netlists for characterisation, as sign-off extracts them
# ------------------------------------------------------------------

extract: layout
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

# ------------------------------------------------------------------
# Clock-phase retention of the TSPC flip-flop at tt, ss and ff hot
# ------------------------------------------------------------------

retention: extract
	$(ADSLICE) retention --extracted build/extracted --out build

# ------------------------------------------------------------------
# Flip-flops in a row at tt, ss and ff cold, and their races at ff cold
# ------------------------------------------------------------------

chain: extract
	$(ADSLICE) chain --extracted build/extracted --out build

# ------------------------------------------------------------------
# Liberty, Verilog and datasheets from batched ngspice runs
# ------------------------------------------------------------------

characterise: retention chain
	$(ADSLICE) characterise --extracted build/extracted --out build

# ------------------------------------------------------------------
# Kit cells' figures for the datasheets, committed in doc/kit. Run
# after a change of the kit or of the characteriser, never in CI.
# ------------------------------------------------------------------

kit: crate
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	$(ADSLICE) kit --extracted build/extracted --out build
	mkdir -p doc/kit
	cp build/kit/*.txt doc/kit/

# ------------------------------------------------------------------
# Refresh the committed views from a build
# ------------------------------------------------------------------

views: characterise
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/cells
	cp build/doc/cells/*.rst doc/cells/

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test:
	$(CARGO) test --release --locked
	python3 -m unittest discover -s benches/ckbuf_sizing
	python3 -m unittest discover -s benches/tspc_sizing
	python3 -m unittest discover -s benches/pulse_sizing
	python3 -m unittest discover -s benches/q_load
	$(MAKE) all
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
