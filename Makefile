# ================================================================================================
# Makefile -- build, main job and tests of aroquad
# ================================================================================================
SHELL   := /bin/bash
VENV    := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/phase_counter.sv
COSIM   := rtl/aroquad_cosim.sv

.PHONY: all venv rtl logic flow layout channel trim trim-reach cmp-offset curves crossings pytest signoff test clean

all: rtl

# ------------------------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------------------------
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------------------------
# Logic for co-simulation
# ------------------------------------------------------------------------------------------------
rtl: build/rtl/aroquad_cosim.vvp

build/rtl/aroquad_cosim.vvp: $(COSIM) $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s aroquad_cosim $(COSIM) $(RTL)

# Icarus benches of the logic
logic:
	bash benches/logic.sh

# The logic through the kit's stock OpenROAD flow: routed, timed at slow and fast (build/flow)
flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------------------------
# klayout.db draws the demodulator into build/layout; Magic turns it into the committed
# layout/demod.mag, which signoff/demod.toml judges. The picture is the datasheet's.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: layout/demod.mag

layout/demod.mag: layout/demod.py layout/demod_mag.tcl
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/demod.py build/layout/demod.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/demod_mag.tcl
	sed -i 's/^timestamp .*/timestamp 0/' $@
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/demod.gds doc/img/demod_layout.png

# ------------------------------------------------------------------------------------------------
# Main job: the whole channel at the typical corner
# ------------------------------------------------------------------------------------------------
channel: venv rtl
	signoff sim signoff/aroquad.toml channel --corner tt

# ------------------------------------------------------------------------------------------------
# Single runs while designing, and longer runs recorded outside CI
# ------------------------------------------------------------------------------------------------
# Trim search without mismatch at one corner (CORNER=tt by default); CI runs it on ten samples
CORNER ?= tt
trim: venv
	signoff sim signoff/aroquad.toml trim --corner $(CORNER) --samples 0

# The trim's step and span alone (maps at codes 32, 0 and 63, no search); a few CPU-min
trim-reach: venv
	signoff sim signoff/slow/trim.toml trim_reach --corner $(CORNER) --samples 0

# The comparator's offset over ten mismatch samples at tt (row cmp_offset); ~100 CPU-min
cmp-offset: venv
	signoff sim signoff/slow/trim.toml comparator --corner tt --samples 10

# Datasheet curves: the front end's .ac at the three corners, drawn into doc/img
curves: venv
	signoff sim signoff/aroquad.toml curves --corner tt,ss_cold,ff_hot --out build/curves
	python doc/plot_ac.py build/curves/spec/curves doc/img/front_end_ac.png

# Each block's short bench once at each crossing corner (slow and hot, fast and cold, fast and hot
# at low supply, passives against transistors), recorded in doc/crossings.rst; about 70 CPU-min
crossings: venv rtl
	bash doc/crossings.sh

# ------------------------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------------------------
pytest: venv
	python -m pytest -q tests

signoff: venv rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
