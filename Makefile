CONFIG := signoff/haawakefront.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps frames test rf_decode bench signoff pending clean

all: frames test

frames:
	$(PYTHON) scripts/make_frames.py

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

rf_decode:
	signoff sim $(CONFIG) rf_decode --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
