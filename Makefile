# Ammlay build, test and sign-off

SHELL := /bin/bash
export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)

AMMLAY := target/release/ammlay
PYTHON := .venv/bin/python
TILES := $(foreach d,nmos pmos,$(foreach r,1 2 3 4,$(foreach c,1 2 3 4,$(d)_$(r)x$(c))))
CONFIGS := tiles sizes allpass
SOURCES := $(shell find ammlay -name '*.rs') ammlay/Cargo.toml Cargo.toml Cargo.lock

.PHONY: all setup build lef test signoff bench-gen clean

all: signoff

setup: .venv/setup.done

.venv/setup.done: scripts/setup.sh requirements.txt
	bash scripts/setup.sh
	touch $@

$(AMMLAY): .venv/setup.done $(SOURCES)
	cargo build --release --locked

# build the cells and check the committed decks against their writer
build: $(AMMLAY)
	$(AMMLAY) build $(TILES) --out build/
	$(AMMLAY) build $$($(PYTHON) benches/gen_tiles_dc.py --set sizes --list) --out build/sizes/
	mkdir -p build/benches
	for set in tiles sizes; do \
	  $(PYTHON) benches/gen_tiles_dc.py --set $$set --out build/benches/$${set}_dc.sp && \
	  diff -u benches/$${set}_dc.sp build/benches/$${set}_dc.sp || exit 1; \
	done

# renew the committed abstracts after a layout change
lef: build
	cp build/lef/*.lef lef/

test: .venv/setup.done
	cargo test --release --locked
	$(PYTHON) -m pytest -q bench benches

signoff: build
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

bench-gen: $(AMMLAY)
	$(PYTHON) bench/bench_gen.py --ammlay $(AMMLAY) --report doc/bench-gen.md

clean:
	rm -rf build target .venv
