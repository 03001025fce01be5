# ============================================================================
# Makefile    Build, benches, tests and sign-off of PIAQ
# ============================================================================

VENV       := build/venv
PYTHON     := $(VENV)/bin/python
SIGNOFF    ?= signoff
CORNER     ?= tt
BENCH      ?= frame
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
QUAD_GDS   := build/layout/piaq_quad.gds
REFCAP_GDS := build/layout/piaq_refcap.gds

export PYTHONPATH := $(CURDIR)

.PHONY: all venv tables sizes cosim layout bench frame-plot plots plot-lin plot-wake plot-loop \
        crossings seq flow test signoff check clean

all: venv tables cosim $(QUAD_GDS) $(REFCAP_GDS)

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
layout: $(QUAD_GDS) $(REFCAP_GDS) doc/plots/quad_layout.png

$(QUAD_GDS): layout/piaq_quad.py $(VENV)/installed
	$(PYTHON) layout/piaq_quad.py $@

$(REFCAP_GDS): layout/piaq_refcap.py layout/piaq_quad.py $(VENV)/installed
	$(PYTHON) layout/piaq_refcap.py $@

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

# The sequencer's testbench and its run through the kit's OpenROAD flow, by
# hand. Sign-off runs the same commands as the benches seq and flow.
seq: venv
	$(PYTHON) -m piaq.seq_bench --dir build/seq

flow: venv
	$(PYTHON) -m piaq.flow_bench --dir build/flow

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Every plot re-runs its bench into its own folder under build/plots, one
# corner at a time. signoff sim exits 1 when any row at that corner is missed,
# so its status does not stop the plot. The plot scripts fail by themselves
# when a data file is missing or garbled.
PLOT_RUNS    := build/plots
WAKE_CORNERS := tt slow_cold fast_hot
LIN_RUN      := $(PLOT_RUNS)/lin/spec/lin
LOOP_RUN     := $(PLOT_RUNS)/loop/spec/loop
PLOTS        := doc/plots/transfer.png doc/plots/inl.png doc/plots/wake.png doc/plots/loop.png

plots: $(PLOTS)

plot-lin: all
	rm -rf $(PLOT_RUNS)/lin
	$(SIGNOFF) sim signoff/piaq.toml lin --corner slow_cold -j 2 --out $(PLOT_RUNS)/lin \
	    || echo "plots: signoff sim lin reported a missed row or a failed run"

plot-wake: all
	@for corner in $(WAKE_CORNERS); do \
	    rm -rf $(PLOT_RUNS)/wake_$$corner; \
	    echo "$(SIGNOFF) sim signoff/piaq.toml wake --corner $$corner -j 2 --out $(PLOT_RUNS)/wake_$$corner"; \
	    $(SIGNOFF) sim signoff/piaq.toml wake --corner $$corner -j 2 --out $(PLOT_RUNS)/wake_$$corner \
	        || echo "plots: signoff sim wake at $$corner reported a missed row or a failed run"; \
	done

plot-loop: all
	rm -rf $(PLOT_RUNS)/loop
	$(SIGNOFF) sim signoff/piaq.toml loop --corner slow_cold -j 2 --out $(PLOT_RUNS)/loop \
	    || echo "plots: signoff sim loop reported a missed row or a failed run"

doc/plots/transfer.png doc/plots/inl.png &: doc/plot_transfer.py piaq/curves.py plot-lin
	$(PYTHON) doc/plot_transfer.py doc/plots/transfer.png doc/plots/inl.png \
	    $(LIN_RUN)/slow_cold_gn_0 $(LIN_RUN)/slow_cold_gn_1

doc/plots/wake.png: doc/plot_wake.py piaq/curves.py plot-wake
	$(PYTHON) doc/plot_wake.py $@ $(foreach corner,$(WAKE_CORNERS),$(PLOT_RUNS)/wake_$(corner)/spec/wake/$(corner)/wake.txt)

doc/plots/loop.png: doc/plot_loop.py piaq/curves.py plot-loop
	$(PYTHON) doc/plot_loop.py $@ $(LOOP_RUN)/slow_cold_iph_1e-08/loop.txt $(LOOP_RUN)/slow_cold_iph_1e-07/loop.txt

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
