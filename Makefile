SHELL := /bin/bash
CELLS := quad master slave bias line_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
RUN := build/signoff/column.sim.column/spec/column/tt

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow

# benches and post scripts call python3: use Debian's, which carries pytest and matplotlib
export PATH := $(CURDIR)/build/bin:$(PATH)

.PHONY: all deps netlists sequencer column column_crossing extra crossings mismatch recovery test unit signoff clean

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

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv model/column.sv benches/column_tb.sv benches/sequencer_tb.sv \
  benches/column_signals.svh
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -I benches -o $@ -s sequencer_tb $(filter %.sv,$^)

column: deps netlists sequencer layout
	signoff sim signoff/column.toml column --corner tt
	PYTHONPATH=. python3 doc/plot_column.py $(RUN)/column.dat doc/column_tt.png

# benches that no row of the limits judges, at every corner
extra: deps netlists
	signoff sim signoff/column.toml itest_loop --corner tt,ss_cold,ss_hot,ff_hot
	signoff sim signoff/column.toml master_step --corner tt,ss_cold,ss_hot,ff_hot
	signoff sim signoff/column.toml line_driver --corner tt,ss_cold,ss_hot,ff_hot

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_cold_lowcap,tt_lowv_lowcap,ff_hot_lowv,ss_cold_highv
crossings: deps netlists sequencer layout
	signoff sim signoff/crossings.toml quad_efficiency --corner $(CROSSINGS) --at iph=100n,200n,300n \
	  --out build/crossings/efficiency
	signoff sim signoff/crossings.toml dark_pixel --corner $(CROSSINGS) --out build/crossings/dark
	signoff sim signoff/crossings.toml injection_loop --corner $(CROSSINGS) --at iph=100n,200n,300n \
	  --out build/crossings/loop
	signoff sim signoff/crossings.toml test_mode master_step master_loop slave_step slave_loop itest_loop \
	  line_driver --corner $(CROSSINGS) --out build/crossings/blocks

# the whole column at ff, 1.62 V, 70 C, a crossing that no CI corner holds
column_crossing: deps netlists sequencer layout
	signoff sim signoff/crossings.toml column --corner ff_hot_lowv --out build/crossings/column

# mismatch beyond CI: the offset at a second draw of 30 samples, and the efficiency spread at 100 nA
mismatch: deps netlists layout
	signoff sim signoff/column.toml quad_offset --corner tt --samples 30 --seed 2 --out build/mismatch/offset
	signoff sim signoff/column.toml quad_efficiency --corner tt --at iph=100n --samples 30 --out build/mismatch/efficiency

# a pixel back at 200 nA after 1.5 uA, read in the two frames after
recovery: deps netlists layout
	signoff sim signoff/column.toml quad_recovery --corner tt,ss_cold,ss_hot,ff_hot --out build/recovery

# the quad drawn in Magic, and its picture for the datasheet
.PHONY: layout layout_png
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout:
	@rm -f build/layout/quad.gds
	$(MAGIC) layout/quad.tcl < /dev/null
	@test -s build/layout/quad.gds

layout_png: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/quad.gds doc/quad_layout.png

# datasheet pictures: one frame of the sequencer, and the quad's efficiency against current
.PHONY: timing_png efficiency_png noise
DUMP := build/rtl

timing_png: deps
	@mkdir -p $(DUMP)
	iverilog -g2012 -Wall -o $(DUMP)/sequencer_dump.vvp -s sequencer_dump rtl/sequencer.sv benches/sequencer_dump.sv
	vvp -n $(DUMP)/sequencer_dump.vvp +vcd=$(DUMP)/sequencer_dump.vcd
	PYTHONPATH=. python3 doc/plot_timing.py $(DUMP)/sequencer_dump.vcd doc/timing.png

efficiency_png: deps netlists layout
	signoff sim signoff/column.toml quad_efficiency --corner tt,ss_cold,ss_hot,ff_hot \
	  --at iph=50n,75n,100n,150n,200n,250n,300n,350n --out build/efficiency -j 2
	PYTHONPATH=. python3 doc/plot_efficiency.py build/efficiency doc/efficiency.png

# the column's power by block at tt and ff_hot, each group of blocks on its own supply in a copy of the column
.PHONY: power
power: deps netlists sequencer layout
	signoff sim signoff/column.toml column_power --corner tt,ff_hot --out build/power -j 2

# the column from a 1 us supply ramp with RST_N held for the datasheet's hold, at the corner where PBQ
# comes down slowest
.PHONY: powerup
powerup: deps netlists sequencer layout
	signoff sim signoff/column.toml column_powerup --corner ss_hot --out build/powerup

# the sequencer through the stock OpenROAD flow: slack, routing and power
.PHONY: flow
flow: deps
	signoff sim signoff/column.toml sequencer_flow --out build/flow -j 2

# the model's long records at each corner, with the parameters model_match derives there
.PHONY: records transfer_png
records: deps netlists layout
	signoff sim signoff/column.toml model_match --corner tt,ss_cold,ss_hot,ff_hot --out build/records/params -j 4
	python3 -m measure.records build/records/params build/records

# the model's transfer at each corner with the column bench's reads at tt (make column first)
transfer_png: deps
	PYTHONPATH=. python3 doc/plot_transfer.py build/records $(RUN) doc/transfer.png

# read noise at INT from .noise runs, contribution by contribution, at every CI corner; the master's
# held-noise row misses, which must not stop the table, and the table fails on any run that printed
# no figure
noise: deps netlists layout
	-signoff sim signoff/column.toml noise_quad noise_master noise_slave --corner tt,ss_cold,ss_hot,ff_hot \
	  --out build/noise -j 2
	python3 -m measure.noise table build/noise

unit: deps
	python3 -m pytest -q tests

signoff: deps netlists sequencer layout
	signoff run signoff/column.toml
	signoff run signoff/quad.toml
	signoff run signoff/crossings.toml

test: unit signoff

clean:
	rm -rf build
