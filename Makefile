# Ammlay build, test and sign-off

SHELL := /bin/bash
export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)

AMMLAY := target/release/ammlay
PYTHON := .venv/bin/python
TILES := $(foreach d,nmos pmos,$(foreach r,1 2 3 4,$(foreach c,1 2 3 4,$(d)_$(r)x$(c))))
SOURCES := $(shell find ammlay -name '*.rs') ammlay/Cargo.toml Cargo.toml Cargo.lock

.PHONY: all setup build lef test signoff bench-gen clean

all: signoff

setup: .venv/setup.done

.venv/setup.done: scripts/setup.sh requirements.txt
	bash scripts/setup.sh
	touch $@

$(AMMLAY): .venv/setup.done $(SOURCES)
	cargo build --release --locked

build: $(AMMLAY)
	$(AMMLAY) build $(TILES) --out build/
	mkdir -p build/benches
	$(PYTHON) benches/gen_tiles_dc.py --out build/benches/tiles_dc.sp
	diff -u benches/tiles_dc.sp build/benches/tiles_dc.sp

# renew the committed abstracts after a layout change
lef: build
	cp build/lef/*.lef lef/

test: .venv/setup.done
	cargo test --release --locked
	$(PYTHON) -m pytest -q bench

signoff: build
	signoff run signoff/tiles.toml
	signoff run signoff/allpass.toml

bench-gen: $(AMMLAY)
	$(PYTHON) bench/bench_gen.py --ammlay $(AMMLAY) --report doc/bench-gen.md

clean:
	rm -rf build target .venv
