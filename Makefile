# Ligaro build: leaf netlists, controller co-simulation, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2

CELLS := bootstrap cdac bpdrv refgen preamp strongarm bias equaliser clkbuf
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
KIT_CELLS_V := $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

.PHONY: check-ctrl synth-ctrl

# Icarus prints a notice for every ifnone timing path of the kit's cell models, which it does
# not simulate anyway; those lines are dropped and everything else is shown.
IVERILOG = iverilog -g2012 -o $@ $(1) 2> $@.log; status=$$?; \
	grep -v 'ifnone with an edge-sensitive path' $@.log >&2; exit $$status

cosim: build/cosim/ligaro_ctrl.vvp

build/cosim/ligaro_ctrl.vvp: $(RTL)
	@mkdir -p build/cosim
	$(call IVERILOG,-s ligaro_ctrl_cosim $(RTL) $(KIT_CELLS_V))

build/cosim/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/ligaro_ctrl.sv
	@mkdir -p build/cosim
	$(call IVERILOG,-s ctrl_tb tests/ctrl_tb.sv rtl/ligaro_ctrl.sv $(KIT_CELLS_V))

check-ctrl: build/cosim/ctrl_tb.vvp
	vvp -n $<

# Generic synthesis for the flip-flop count. The kit's Liberty is read only to declare sg13g2_lgcp_1.
synth-ctrl: rtl/ligaro_ctrl.sv
	@mkdir -p build/yosys
	TMPDIR=/tmp yosys -q -l build/yosys/ligaro_ctrl.log -p "read_liberty -lib \
		$(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
		read_slang rtl/ligaro_ctrl.sv; synth -top ligaro_ctrl; tee -o build/yosys/ligaro_ctrl.stat stat"
	@grep -E 'DFF|lgcp' build/yosys/ligaro_ctrl.stat
# end of controller

convert: netlists cosim
	signoff sim $(CONFIG) convert --corner $(CORNER)

# One bench at one corner while working: make sim BENCH=sampler CORNER=tt
sim: netlists cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlists cosim check-ctrl
	tclsh tests/all.tcl
	signoff run $(CONFIG)

clean:
	rm -rf build
