# ----------------------------------------------------------------------------
# Makefile   Build, tests, sign-off and long sweeps
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
LIB_TYP  := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
CORNER   ?= typical
BENCH    ?= spectrum
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all rtl layout picture test check signoff sim trim-sweep ripple-attribution crossed-corners clean

all: rtl layout

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: build/rtl/chan_retimer.spice

build/rtl/chan_retimer.json: rtl/chan_retimer.sv logic/synth.tcl
	mkdir -p build/rtl
	LIB=$(LIB_TYP) yosys -q -l build/rtl/synth.log -c logic/synth.tcl

build/rtl/chan_retimer.spice: build/rtl/chan_retimer.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py $< $(CELLS) --top chan_retimer \
	    --ports "clk16 rst_n chan1 chan0 sideband direct" -o $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/gds/ssb_core.gds build/pex/ssb_core.spice

build/gds/ssb_core.gds: layout/ssb_core.py layout/drawing.py circuit/ssb_core.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/ssb_core.py -rd out=$@

# Magic's extraction, then the own one with parallel fingers merged, which
# the benches simulate
build/magic/ssb_core.spice: build/gds/ssb_core.gds circuit/ssb_core.spice signoff/ssb_core.toml
	signoff extract -D own_extraction= --to build/magic --out build/magic/log signoff/ssb_core.toml ssb_core

build/pex/ssb_core.spice: build/magic/ssb_core.spice layout/merge_fingers.py
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py $< -o $@

# doc/ssb_core_layout.png is generated from the GDS by layout/picture.py
picture: build/gds/ssb_core.gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/picture.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: all test signoff

# The configurations run side by side and their logs print in turn.
signoff: all
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/$$name.signoff.rc; \
	    (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc) & \
	done; wait; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	    [ "$$(cat build/$$name.signoff.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

sim: all
	signoff sim signoff/orphase.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Long sweeps
# ----------------------------------------------------------------------------

# Trim bench at 27 C for every code and process; results in build/trim/
trim-sweep: all
	bash scripts/trim_sweep.sh

# Ripple on one block's supply at a time, channel 1 at slow_cold; a pipe
# into tee would hide a failed run, so the log is printed after it
ripple-attribution: all
	signoff sim signoff/orphase.toml ripple_attr --corner slow_cold \
	    --at ripple_block=0,1,2,3,4,5,6,7 -j 4 --out build/ripple_attr > build/ripple_attr.txt; \
	    status=$$?; cat build/ripple_attr.txt; exit $$status

# Block benches at the crossed corners
crossed-corners: all
	signoff sim signoff/crossed/crossed.toml bias divchain core outpath converter \
	    -j 4 --out build/crossed > build/crossed.txt; \
	    status=$$?; cat build/crossed.txt; exit $$status

clean:
	rm -rf build
