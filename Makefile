SHELL := /bin/bash
CELLS := quad master slave bias line_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
RUN := build/signoff/column.sim.column/spec/column/tt

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

# benches and post scripts call python3: use Debian's, which carries pytest and matplotlib
export PATH := $(CURDIR)/build/bin:$(PATH)

.PHONY: all deps netlists sequencer column extra test unit signoff clean

all: netlists sequencer

deps: build/bin/python3
	@/usr/bin/python3 -c 'import pytest, matplotlib' 2>/dev/null || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-pytest python3-matplotlib; }

build/bin/python3:
	@mkdir -p build/bin
	ln -sf /usr/bin/python3 $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/xschem/quad.spice: xschem/pixel.sch

sequencer: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv benches/sequencer_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_tb $^

column: deps netlists sequencer
	signoff sim signoff/column.toml column --corner tt
	PYTHONPATH=. python3 doc/plot_column.py $(RUN)/column.dat doc/column_tt.png

# benches that no row of the limits judges, at every corner
extra: deps netlists
	signoff sim signoff/column.toml itest_loop --corner tt,ss_cold,ss_hot,ff_hot
	signoff sim signoff/column.toml master_step --corner tt,ss_cold,ss_hot,ff_hot
	signoff sim signoff/column.toml line_driver --corner tt,ss_cold,ss_hot,ff_hot

unit: deps
	python3 -m pytest -q tests

signoff: deps netlists sequencer
	signoff run signoff/column.toml

test: unit signoff

clean:
	rm -rf build
