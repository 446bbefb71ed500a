# ============================================================================
# Makefile   Build, simulate and sign off OCOLA
# ============================================================================

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/ocola.toml
BENCH   ?= ac
CORNER  ?= tt

# posts of the sign-off runs find the project's Python first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup logic prbs gmid top sim crossings pytest test signoff results lock clean

all: setup

setup: $(VENV)/.done logic

# ----------------------------------------------------------------------------
# Python and logic
# ----------------------------------------------------------------------------

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

logic: build/logic/ocola_cal

build/logic/ocola_cal: rtl/ocola_cal.sv rtl/ocola_cal_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ rtl/ocola_cal_cosim.sv rtl/ocola_cal.sv

# ----------------------------------------------------------------------------
# Generated sources
# ----------------------------------------------------------------------------

prbs: $(VENV)/.done
	$(PYTHON) -m ocola.prbs benches/prbs7.inc

gmid: $(VENV)/.done
	$(PYTHON) gmid/gmid.py gmid/tables

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# the main job: whole circuit with its logic at typical
top: setup
	signoff sim $(CONFIG) top --corner tt --samples 0
	@cat build/signoff/ocola.sim.top/spec/top/tt/post.log

# one bench at one corner while designing, e.g. make sim BENCH=eye CORNER=ss_hot
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the crossings of the ranges that the locked corners leave out, run once
CROSSINGS := ff_hot_lowpoly ff_hot_highpoly ss_cold_lowpoly ss_hot_highpoly ff_cold_lowpoly

crossings: setup layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml ac stability noise eye dac top --corner $$corner \
	        --samples 0 -j 8 --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1; \
	    signoff sim benches/crossings.toml comparator --corner $$corner --samples 5 -j 5 \
	        --out build/crossings/$${corner}_comparator >> build/crossings/$$corner.txt 2>&1; \
	done
	grep -H "^row\|^[a-z]* [a-z_]*.*: " build/crossings/*.txt

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

.PHONY: layout layout-png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ocola_chain.gds

# Magic exits 0 when its script fails, so the rule asks for a fresh GDS
build/layout/ocola_chain.gds: $(wildcard layout/*.tcl) cells/ocola_chain.spice
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/ocola_chain.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -E '^ocola_chain|rror' build/layout/magic.log || true
	test -s $@

layout-png: doc/ocola_chain_layout.png

doc/ocola_chain_layout.png: build/layout/ocola_chain.gds layout/ocola_chain_png.py
	klayout -zz -r layout/ocola_chain_png.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: setup
	$(PYTHON) -m pytest -q tests

# both configurations run, and either verdict can fail the target
signoff: setup layout
	status=0; \
	signoff run signoff/ocola_chain.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# README's results table from the last sign-off run
results: setup
	$(PYTHON) -m ocola.results README.md

lock:
	signoff lock

test: pytest lock
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(MAKE) signoff

clean:
	rm -rf build
