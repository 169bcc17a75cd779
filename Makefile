# ------------------------------------------------------------------
# Makefile    Build every view of the library and sign it off
# ------------------------------------------------------------------

CARGO   ?= cargo
SIGNOFF ?= signoff
CONFIG  := signoff/adslice.toml
ADSLICE := target/release/adslice
CELLS   := adslice_ckbuf_4

.PHONY: all crate layout extract views test clean

all: layout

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
# Refresh the committed views from a build
# ------------------------------------------------------------------

views: layout
	cp build/lef/*.lef lef/

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test:
	$(CARGO) test --release --locked
	$(MAKE) all
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
