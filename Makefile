# ------------------------------------------------------------------------------
# Makefile : build, tests and sign-off of the telcharge channel
# ------------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN   := $(patsubst tools/draw_%.py,%,$(wildcard tools/draw_*.py))

.PHONY: all build layout layout-png force test signoff pulse rs-segments cf-wiring crossings linearity-record curves \
        model-record array-powerup array-transient isolation ripple-plot clean

all: build test

# ---- build ----------------------------------------------------------------
build: build/osdi/leakage.osdi layout $(DRAWN:%=build/extracted/%.spice) build/nodeset.inc

build/osdi/leakage.osdi: veriloga/leakage.va
	mkdir -p build/osdi
	openvaf $< -o $@

build/nodeset.inc build/nodeset_open.inc build/nodeset_core.inc build/nodeset_array1.inc build/nodeset_array2.inc build/nodeset_array4.inc build/nodeset_array16.inc build/nodeset_bias.inc &: build/osdi/leakage.osdi tools/nodeset.py spice/*.spice benches/fixture.inc $(DRAWN:%=build/extracted/%.spice) signoff/telcharge.toml
	$(PYTHON) tools/nodeset.py

# ---- drawn cells --------------------------------------------------------------
# Each tools/draw_CELL.py writes build/gds/CELL.gds, signed off by signoff/CELL.toml.
layout: $(DRAWN:%=layout-%)

layout-%: force
	$(KLAYOUT) -zz -r tools/draw_$*.py

# the extracted cells' net names, for the channel's nodeset
build/extracted/%.spice: layout
	signoff extract signoff/$*.toml $*

layout-png: layout
	$(KLAYOUT) -zz -rd cells="$(DRAWN)" -r tools/plot_layout.py

# ---- tests ----------------------------------------------------------------
test:
	$(PYTHON) tools/pzc_bank.py --check
	$(PYTHON) -m pytest -q tests

# ---- sign-off, every configuration ------------------------------------------
signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---- the channel at typical, with a plot of its pulse --------------------------
pulse: build
	signoff sim signoff/telcharge.toml pulse --corner tt
	$(PYTHON) tools/plot_pulse.py build/signoff/telcharge.sim.pulse/spec/pulse/tt/wave.txt build/pulse_tt.png

# ---- Rs as 1, 8 and 16 segments, pulse and undershoot at tt ---------------------
rs-segments: build
	$(PYTHON) tools/rs_segments.py

# ---- 1 fF of wiring across Cf, undershoot at tt --------------------------------
cf-wiring: build
	$(PYTHON) tools/cf_wiring.py

# ---- shortest benches at the crossings of the ranges ------------------------------
crossings: build
	$(PYTHON) tools/crossings.py

# ---- 40-charge linearity at tt, 50 pA and 1 nA ------------------------------------
benches/linearity_long.sp: tools/linearity_deck.py
	$(PYTHON) tools/linearity_deck.py

linearity-record: build benches/linearity_long.sp
	$(PYTHON) tools/linearity_record.py

# ---- datasheet curves at tt: pulse in each code, bias start-up --------------------
curves: build
	$(PYTHON) tools/curves.py

# ---- ENC model at tt, against capacitance and leakage -----------------------------
model-record: build
	$(PYTHON) tools/model_record.py

# ---- sixteen pixels on one bias and filter, records at tt ------------------------
# Too slow for CI on the extracted cells; each writes its page in doc/.
array-powerup: build
	$(PYTHON) tools/array_record.py powerup

array-transient: build
	$(PYTHON) tools/array_record.py transient

# ---- the vgf isolation pmos's resistance at every corner ----------------------------
isolation: build
	mkdir -p build/isolation
	printf 'include = "signoff/telcharge.toml"\n\n[[bench]]\nname = "isolation"\ndeck = "benches/isolation.sp"\n' > build/isolation/isolation.toml
	signoff sim build/isolation/isolation.toml isolation --corner tt,ss_cold,ss_hot,ff_hot --out build/isolation/run

# ---- supply rejection at tt in the three codes, with a plot ---------------------
# One run holds every code that the supply-rejection rows name. signoff sim exits
# non-zero while a row is missed, so its status is ignored; the plot script fails
# by itself when a code left no sweep.
RIPPLE_RUN = build/ripple/spec/ripple
ripple-plot: build
	-signoff sim signoff/telcharge.toml ripple --corner tt -j 2 --out build/ripple
	$(PYTHON) tools/plot_ripple.py doc/ripple_tt.png \
	    "1 us=$(RIPPLE_RUN)/tt_tp0v_1_tp1v_0/ripple.txt" \
	    "2 us=$(RIPPLE_RUN)/tt/ripple.txt" \
	    "6 us=$(RIPPLE_RUN)/tt_tp0v_0_tp1v_1/ripple.txt"

clean:
	rm -rf build

force:
