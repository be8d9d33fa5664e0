# Ammlay build, test and sign-off

SHELL := /bin/bash
export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)

AMMLAY := target/release/ammlay
PYTHON := .venv/bin/python
CONFIGS := tiles sizes allpass conveyor wbuffer
SOURCES := $(shell find ammlay -name '*.rs') ammlay/Cargo.toml Cargo.toml Cargo.lock

.PHONY: all setup configs build lef test signoff bench-gen sizing sizing-check clean

all: signoff

setup: .venv/setup.done

configs:
	@echo $(CONFIGS)

.venv/setup.done: scripts/setup.sh requirements.txt
	bash scripts/setup.sh
	touch $@

$(AMMLAY): .venv/setup.done $(SOURCES)
	cargo build --release --locked

# build the cells that the bench writer lists
build: $(AMMLAY)
	$(AMMLAY) build $$($(PYTHON) benches/gen_tiles_dc.py --set tiles --list) --out build/
	$(AMMLAY) build $$($(PYTHON) benches/gen_tiles_dc.py --set sizes --list) --out build/sizes/

# renew the committed abstracts after a layout change
lef: build
	cp build/lef/*.lef lef/

test: .venv/setup.done
	cargo test --release --locked
	$(PYTHON) -m pytest -q ammlay/benches benches sizing

signoff: build
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# size the tuning network and write its generated files
sizing: .venv/setup.done
	$(PYTHON) -m sizing write

# size again in a temporary folder and compare
sizing-check: .venv/setup.done
	$(PYTHON) -m sizing check

bench-gen: $(AMMLAY)
	$(PYTHON) ammlay/benches/bench_gen.py --ammlay $(AMMLAY) --report doc/bench-gen.md

clean:
	rm -rf build target .venv
