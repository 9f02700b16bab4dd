CONFIG := signoff/haawakefront.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all deps frames test layout extracted reduction rf_decode bench signoff pending crossings sweep top_span clean

all: frames test

frames:
	$(PYTHON) scripts/make_frames.py

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/demod.tcl > build/layout/magic.log 2>&1
	$(PYTHON) layout/gds_marks.py build/layout/demod_magic.gds build/layout/demod.gds

# The macro's benches simulate the drawn demodulator from this reduced netlist
extracted: layout
	signoff extract -D reduced= signoff/demod.toml demod
	mkdir -p build/reduced
	$(PYTHON) -m haawakefront.reduce build/extracted/demod.spice build/reduced/demod.spice

# Demodulator frame on Magic's extraction and on the reduced netlist, DOUT edges compared
reduction: extracted
	$(PYTHON) scripts/compare_reduction.py $(CORNER)

rf_decode: extracted
	signoff sim $(CONFIG) rf_decode --corner $(CORNER)

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Supply benches and rf_decode's two frames at the crossings, into doc/crossings.rst (outside CI; the
# eight frames take about 25 CPU minutes each, so give it the cores: make crossings CORES=8)
CORES ?= 2
crossings: extracted
	$(PYTHON) scripts/crossings.py --cores $(CORES)

# The demodulator model at every corner from -15 to +15 dBm and over notch edge times, into doc/sweep
# (make -j3 sweep runs the corners side by side). signoff sim exits non-zero when a model row is
# missed, and the sweep records that corner all the same; a run that wrote no parameters stops it.
SWEEP_CORNERS := tt slow fast
sweep: $(SWEEP_CORNERS:%=sweep-%)

sweep-%: extracted
	-signoff sim $(CONFIG) model --corner $* --out build/sweep/$*
	$(PYTHON) -m haawakefront.model_sweep $* build/sweep/$*/spec/model/$*/params.json doc/sweep

# Whole macro at +10 dBm and 80% at every corner, and at 0 and +5 dBm and 80% at fast, with the pin's
# depth read in each run, into doc/top_span/$(LABEL).txt (outside CI; five runs of about 25 CPU minutes)
LABEL ?= present
top_span: extracted
	$(PYTHON) scripts/top_span.py $(LABEL)

signoff: extracted
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
