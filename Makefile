PYTHON ?= python3
CONFIG := signoff/rx.toml
CORNER ?= tt

.PHONY: check test signoff stimulus eye sim clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

stimulus:
	$(PYTHON) -m measure.prbs

# main job at one corner: the PRBS7 eye, with its plot
eye:
	signoff sim $(CONFIG) eye --corner $(CORNER)
	$(PYTHON) -m measure.plot_eye build/signoff/rx.sim.eye/spec/eye/$(CORNER)/eye.txt doc/eye_$(CORNER).png

# one bench at one corner: make sim BENCH=ac CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
