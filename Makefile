# SPRY-QUADRATURE

PYTHON ?= python3
CONFIG := signoff/quadrature.toml

.PHONY: deps run test signoff review review-slow crossings benchmark spread servo-range plot gds layout logic flow search model model-agc model-codes model-temp model-plot clean

# Python packages that the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at tt, with the extracted core and the loop model that the configuration loads
run: layout model
	signoff sim $(CONFIG) osc --corner tt

# measurement code
test: deps
	$(PYTHON) -m pytest -q tests

# every check of the sign-off configuration
signoff:
	signoff run $(CONFIG)

# block benches of the design review at tt, and the operating point at slow
review: deps
	$(PYTHON) scripts/review.py tt
	$(PYTHON) scripts/bsigma.py 30
	$(PYTHON) scripts/en_toggle.py tt

review-slow: deps
	$(PYTHON) scripts/review.py slow
	$(PYTHON) scripts/op_margin.py slow 31

# block benches and osc at the crossings of process, passives, temperature and supply
crossings: layout
	$(PYTHON) scripts/crossings.py 4

# offset servo range against its need over every process corner, -40 and 125 C, 3.0 and 3.6 V
# and codes 0, 16 and 31, with 30 mismatch samples a process (schematic)
servo-range: deps
	$(PYTHON) scripts/servo_range.py 3 30

# single-thread time of one 100 us whole-circuit run
benchmark: layout
	$(PYTHON) scripts/benchmark.py

# untrimmed frequency at code 16 over process and passives, and the trim of each
spread: layout
	$(PYTHON) scripts/spread.py 4

# trim search on transistors at tt, the logic in Icarus through d_cosim
search: layout
	$(PYTHON) scripts/search.py tt

# start-up envelope and steady-state waveforms at tt
plot: run
	$(PYTHON) scripts/plot_osc.py build/signoff/quadrature.sim.osc/spec/osc/tt/osc.dat doc/osc_tt.png
	$(PYTHON) scripts/plot_spectrum.py build/signoff/quadrature.sim.osc/spec/osc/tt/osc.dat doc/spectrum_tt.png "tt, extracted core"
	$(PYTHON) scripts/plot_layout.py build/gds/core.gds doc/core_layout.png 900

# drawn core from the Magic script, with EXTBlock added over the rppd bodies and the project's
# latch-up and wide-metal rules
gds: deps
	mkdir -p build/gds
	rm -f build/gds/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
	$(PYTHON) scripts/extblock.py build/gds/core.gds
	$(PYTHON) scripts/layout_rules.py build/gds/core.gds core

# Magic's netlist of the drawn core, with each device's parallel fingers merged for simulation
layout: gds
	signoff extract layout/extract.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

# trim-search RTL: the self-checking bench and the reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

# trim search through the stock OpenROAD flow, with its timing and violations
flow:
	flow/run

# Verilog-A loop model for ngspice
model: build/models/quadrature_loop.osdi

build/models/quadrature_loop.osdi: models/quadrature_loop.va
	mkdir -p build/models
	openvaf models/quadrature_loop.va -o $@

# long records of the model from block benches on the extracted core (make layout first)
model-agc: model deps
	$(PYTHON) scripts/model_records.py agc

model-codes: model deps
	$(PYTHON) scripts/model_records.py codes

model-temp: model deps
	$(PYTHON) scripts/model_records.py temp

# frequency against code and temperature, from the records of make model-codes and make model-temp
model-plot: deps
	$(PYTHON) scripts/plot_model.py build/model doc

clean:
	rm -rf build
