# Ammlay build, test and sign-off

SHELL := /bin/bash
export RUSTUP_HOME ?= /root/.rustup
export PATH := /root/.cargo/bin:$(PATH)

AMMLAY := target/release/ammlay
PYTHON := .venv/bin/python
CONFIGS := tiles sizes allpass conveyor wbuffer
SOURCES := $(shell find ammlay -name '*.rs') ammlay/Cargo.toml Cargo.toml Cargo.lock

.PHONY: all setup configs build lef test ring-check centroid extracted-c signoff bench-gen sizing sizing-check clean

all: signoff

setup: .venv/setup.done

configs:
	@echo $(CONFIGS)

.venv/setup.done: scripts/setup.sh requirements.txt
	bash scripts/setup.sh
	touch $@

$(AMMLAY): .venv/setup.done $(SOURCES)
	cargo build --release --locked

# capacitor tiles from 1x1 to 4x4 of 10 um units
MIM_TILES := $(foreach rows,1 2 3 4,$(foreach columns,1 2 3 4,mim_$(rows)x$(columns)))

# cascoded mirror tiles of ratio 1:2 from 1x1 to 4x4 groups
MIRROR_TILES := $(foreach device,nmirror pmirror,$(foreach rows,1 2 3 4,$(foreach columns,1 2 3 4,$(device)_$(rows)x$(columns))))

# mirrors of 30/3 um units under cascodes of 12/0.6 um, the conveyor's sizes
MIRROR_SIZED := nmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2 pmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2

# three-input DD pair tiles from 1x1 to 4x4 groups
DDPAIR_TILES := $(foreach rows,1 2 3 4,$(foreach columns,1 2 3 4,ddpair_$(rows)x$(columns)))

# build the cells that the bench writer lists, the capacitor, mirror and DD pair tiles, and the tuning resistor and pole core from the sizes file
build: $(AMMLAY)
	$(AMMLAY) build $$($(PYTHON) benches/gen_tiles_dc.py --set tiles --list) --out build/
	$(AMMLAY) build $$($(PYTHON) benches/gen_tiles_dc.py --set sizes --list) --out build/sizes/
	$(AMMLAY) build $(MIM_TILES) --out build/
	$(AMMLAY) build $(MIRROR_TILES) $(MIRROR_SIZED) --out build/
	$(AMMLAY) build $(DDPAIR_TILES) --out build/
	$(AMMLAY) build tuning_resistor --sizes sizing/sizes.toml --out build/
	$(AMMLAY) build pole_core --sizes sizing/sizes.toml --out build/

# renew the committed abstracts after a layout change
lef: build
	cp build/lef/*.lef lef/

test: .venv/setup.done
	cargo test --release --locked
	$(PYTHON) -m pytest -q ammlay/benches benches sizing scripts

# measure the common centroid of the three pairs of every DD pair tile
centroid: .venv/setup.done
	@cells=$$(ls build/gds/ddpair_*.gds 2>/dev/null); \
	if [ -z "$$cells" ]; then echo "centroid: no DD pair GDS under build/gds; run make build first"; exit 1; fi; \
	status=0; \
	for gds in $$cells; do $(PYTHON) scripts/centroid.py $$gds --pair G1P:G1N --pair G2P:G2N --pair G3P:G3N || status=1; done; \
	exit $$status

# extract the pole core and hold its C between IN and ZN to the sizes file and the hand calculation at tt
extracted-c: .venv/setup.done
	signoff extract signoff/allpass.toml pole_core
	$(PYTHON) benches/extracted_c.py build/extracted/pole_core.spice --corner tt

# check the guard rings and row end dummies of every built cell, each for the ring its name asks
ring-check: .venv/setup.done
	@cells=$$(ls build/gds/*.gds build/sizes/gds/*.gds 2>/dev/null); \
	if [ -z "$$cells" ]; then echo "ring-check: no GDS under build/; run make build first"; exit 1; fi; \
	none=; substrate=; nwell=; \
	for gds in $$cells; do \
	  case $$(basename $$gds .gds) in \
	    tuning_resistor|pole_core|nmos_*_ring) substrate="$$substrate $$gds" ;; \
	    pmos_*_ring) nwell="$$nwell $$gds" ;; \
	    ddpair_*) none="$$none $$gds" ;; \
	    *) none="$$none $$gds" ;; \
	  esac; \
	done; \
	status=0; \
	for ring in none substrate nwell; do \
	  [ -z "$${!ring}" ] || $(PYTHON) scripts/ring_check.py --ring $$ring $${!ring} || status=1; \
	done; \
	exit $$status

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
