# ============================================================================
# Makefile    Build, benches, tests and sign-off of PIAQ
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER  ?= tt
BENCH   ?= frame
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
QUAD_GDS := build/layout/piaq_quad.gds

export PYTHONPATH := $(CURDIR)

.PHONY: all venv tables sizes cosim layout bench frame-plot crossings test signoff check clean

all: venv tables cosim $(QUAD_GDS)

include mk/cosim.mk

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# Every Python step runs in this environment, so a fresh clone needs nothing
# beyond a Python 3.11 with venv.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

tables: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: sizing/gmid_sweep.py signoff/piaq.limits.toml | venv
	$(PYTHON) sizing/gmid_sweep.py --out build/gmid

sizes: tables
	@for script in sizing/size_*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The GDS is built, never committed; the picture is committed.
layout: $(QUAD_GDS) doc/plots/quad_layout.png

$(QUAD_GDS): layout/piaq_quad.py $(VENV)/installed
	$(PYTHON) layout/piaq_quad.py $@

doc/plots/quad_layout.png: doc/plot_layout.py $(QUAD_GDS)
	$(PYTHON) doc/plot_layout.py $(QUAD_GDS) $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

bench: all
	$(SIGNOFF) sim signoff/piaq.toml $(BENCH) --corner $(CORNER)

# signoff sim exits 1 when a row of the bench is missed, and the frame bench
# carries an open row, so its status does not stop the plot. The plot fails
# by itself when the run wrote no waveform.
frame-plot: all
	rm -f build/signoff/piaq.sim.frame/spec/frame/tt/frame.txt
	$(SIGNOFF) sim signoff/piaq.toml frame --corner tt || echo "frame-plot: signoff sim reported a missed row or a failed run"
	$(PYTHON) doc/plot_frame.py build/signoff/piaq.sim.frame/spec/frame/tt/frame.txt doc/plots/frame_tt.png

# Each block's shortest bench at the crossings of the specification's ranges,
# once, outside CI. The figures go into the crossings record by hand.
crossings: all
	$(PYTHON) crossings/run.py --out build/crossings

# The sub-array record takes the offset bench's 30 mismatch samples and the
# model at tt, outside CI. The offset bench carries open stretch rows, so the
# status of signoff sim does not stop the record; the script fails by itself
# when a sample or the model's parameters are missing.
.PHONY: subarray
subarray: all
	$(SIGNOFF) sim signoff/piaq.toml model --corner tt
	$(SIGNOFF) sim -j 2 signoff/piaq.toml offset --corner tt || echo "subarray: signoff sim reported a missed row or a failed run"
	$(PYTHON) -m piaq.subarray

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
