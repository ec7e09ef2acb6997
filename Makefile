# ------------------------------------------------------------------------------
# Makefile: builds netlists, logic and runs soar-quad benches
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/soar_quad.toml
CORNER    ?= tt

# One BLAS thread a bench process, since OpenBLAS's idle threads spin between fits
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS      := 1

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl loop loop-full tuning-plot test signoff test-all bench-% clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist when HOME has no .xschem, so make it first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# ngspice's ivlng loads the libvvp of Icarus 13, so its iverilog compiles.
IVERILOG    ?= $(firstword $(wildcard /usr/local/bin/iverilog) iverilog)
RTL_SOURCES := rtl/sq_pkg.sv $(filter-out rtl/sq_pkg.sv,$(sort $(wildcard rtl/*.sv)))

rtl: build/rtl/sq_logic_cosim.vvp

# The shim goes first, so its timescale carries over to the logic.
build/rtl/sq_logic_cosim.vvp: tb/cosim/sq_logic_cosim.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sq_logic_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

bench-%: netlists rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# each run's start and end as it goes, then signoff's rows and what is not measured yet
loop: netlists rtl
	bash benches/follow.sh $(CONFIG) loop $(CORNER) lock_typical lock_corners power

# doc/plots/tuning_curves.png from the tuning bench at three corners, one run at a time
TUNING_RUN := build/signoff/soar_quad.sim.tuning/spec/tuning
tuning-plot: netlists rtl
	@mkdir -p build/tuning
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) tuning --corner $$corner || exit 1; \
	  cp $(TUNING_RUN)/$$corner/tuning.csv build/tuning/$$corner.csv; \
	done
	python3 benches/plot_tuning.py doc/plots/tuning_curves.png \
	  tt=build/tuning/tt.csv ss_hot=build/tuning/ss_hot.csv ff_cold=build/tuning/ff_cold.csv

# 1.6 us of the whole transistor IP, about 95 min at tt; CI runs the two-run form instead.
loop-full: netlists rtl
	LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	bash tb/track_test.sh
	bash tb/null_trim_test.sh
	bash tb/cosim_test.sh
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# bash's time gives the CPU of each whole run, which the README records against its budget
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; time signoff run $$config || exit 1; done

test-all: test signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Corner crossings (outside CI)
# ------------------------------------------------------------------------------

.PHONY: crossings

# block benches at ss/-40 C, ff/125 C/1.71 V and ss, ff against the opposite passives
crossings: netlists rtl
	python3 benches/crossings.py
