CONFIG := signoff/haawakefront.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all deps frames test layout rf_decode bench signoff pending crossings clean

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

rf_decode:
	signoff sim $(CONFIG) rf_decode --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings:
	$(PYTHON) scripts/crossings.py

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
