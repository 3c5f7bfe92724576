PYTHON ?= python3
CONFIG := signoff/rx.toml
CORNER ?= tt

.PHONY: check test signoff margins blocks stimulus eye sim clean

CORNERS := tt,ss_cold,ss_hot,ss_hot_lowr,ff_hot

check: test signoff margins blocks

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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

clean:
	rm -rf build
