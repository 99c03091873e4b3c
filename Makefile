# Ligaro build: leaf netlists, controller co-simulation, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2

CELLS := bootstrap cdac bpdrv refgen preamp strongarm bias clkbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem wants a ~/.xschem folder, and runs started together need the in-memory undo
XSCHEM := HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
	--tcl 'set undo_type memory'

CONFIG := signoff/ligaro.toml
CORNER ?= tt

.PHONY: all netlists cosim convert sim test clean

all: netlists cosim convert

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/devices/*.sym) xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# controller
RTL := rtl/ligaro_ctrl.sv rtl/ligaro_ctrl_cosim.sv
KIT_CELLS_V := $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

cosim: build/cosim/ligaro_ctrl.vvp

build/cosim/ligaro_ctrl.vvp: $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s ligaro_ctrl_cosim $(RTL) $(KIT_CELLS_V)
# end of controller

convert: netlists cosim
	signoff sim $(CONFIG) convert --corner $(CORNER)

# One bench at one corner while working: make sim BENCH=sampler CORNER=tt
sim: netlists cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlists cosim
	tclsh tests/all.tcl
	signoff run $(CONFIG)

clean:
	rm -rf build
