PYTHON ?= python3
CONFIG := signoff/rx.toml
CORNER ?= tt

.PHONY: check test layout signoff margins blocks stimulus eye sim offset crossings clean

CORNERS := tt,ss_cold,ss_hot,ss_hot_lowr,ff_hot
CROSSINGS := ss_108_cold,ff_108_hot,ss_108_cold_lowr,ss_108_hot_lowr,ff_108_cold_highr,ff_108_hot_highr,ff_132_cold_highr,ff_132_hot_highr,sf_108_cold,sf_108_hot,fs_108_cold,fs_108_hot
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

check: test layout signoff margins blocks

test:
	$(PYTHON) -m pytest -q tests

# the drawn TIA core; CI needs only the GDS, the PNG is committed
layout: build/gds/tia_core.gds

build/gds/tia_core.gds: layout/tia_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/tia_core.py $@

layout/tia_core.png: build/gds/tia_core.gds layout/plot.py
	$(PYTHON) layout/plot.py build/gds/tia_core.gds $@

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/tia_core.toml

# worst saturation margin over the macro's devices at every corner
margins:
	signoff sim $(CONFIG) op --corner $(CORNERS) --out build/signoff/margins

# each block alone, loaded by its next stage
blocks:
	signoff sim $(CONFIG) block_tia block_la block_buf --corner tt,ss_hot --out build/signoff/blocks

stimulus:
	$(PYTHON) -m measure.prbs

# main job at one corner: the PRBS7 eye, with its plot
# the plot is drawn even when a row misses, and make then fails with signoff's status
eye:
	status=0; signoff sim $(CONFIG) eye --corner $(CORNER) --samples 0 || status=$$?; \
	$(PYTHON) -m measure.plot_eye build/signoff/rx.sim.eye/spec/eye/$(CORNER)/eye.txt doc/eye_$(CORNER).png && exit $$status

# one bench at one corner: make sim BENCH=ac CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# input-referred offset by group of devices, 100 mismatch samples at tt
offset:
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j 4 --out build/offset/sim
	$(PYTHON) -m measure.offset build/offset/sim --samples 100

# block benches, operating point, transimpedance and power-down at the crossings of the ranges
# the page is written even when a row misses, and make then fails with signoff's status
crossings:
	status=0; signoff sim benches/crossings.toml block_tia block_la block_buf op ac pd --corner $(CROSSINGS) -j 4 --out build/crossings || status=$$?; \
	$(PYTHON) -m measure.crossings benches/crossings.toml build/crossings doc/crossings.rst && exit $$status

clean:
	rm -rf build
