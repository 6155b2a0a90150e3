# SPRY-QUADRATURE

PYTHON ?= python3
CONFIG := signoff/quadrature.toml
RUN := build/run

.PHONY: run test signoff review review-slow benchmark plot clean

# whole circuit at tt
run:
	scripts/spice_run tt benches/osc.sp $(RUN)/osc-tt
	SIGNOFF_DIR=$(RUN)/osc-tt $(PYTHON) benches/osc_post.py

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# every check of the sign-off configuration
signoff:
	signoff run $(CONFIG)

# block benches of the design review at tt, and the operating point at slow
review:
	$(PYTHON) scripts/review.py tt

review-slow:
	$(PYTHON) scripts/review.py slow

# single-thread time of one 100 us whole-circuit run
benchmark:
	$(PYTHON) scripts/benchmark.py

# start-up envelope and steady-state waveforms at tt
plot: run
	$(PYTHON) scripts/plot_osc.py $(RUN)/osc-tt/osc.dat doc/osc_tt.png

clean:
	rm -rf build
