# Ligaro build: leaf netlists, controller co-simulation, benches and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2

CELLS := bootstrap cdac bpdrv bpdrv_large bpdrv_small refgen preamp strongarm bias equaliser clkbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem wants a ~/.xschem folder, and runs started together need the in-memory undo
XSCHEM := HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
	--tcl 'set undo_type memory'

CONFIG := signoff/ligaro.toml
CORNER ?= tt

.PHONY: all netlists cosim convert sim test crossings calibration-whole clean

all: netlists cosim probe layout model flow activity convert

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/devices/*.sym) xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# drawn DAC core
.PHONY: layout layout-image

layout: build/layout/cdac.gds

# Magic saves the generated devices next to the GDS and would read stale ones back, so the folder starts empty.
build/layout/cdac.gds: layout/cdac.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/layout/cdac.tcl $(CURDIR)/$@ < /dev/null > magic.log 2>&1
	@grep -q '^CDAC_EXTENT' build/layout/magic.log && test -s $@ || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

layout-image: doc/cdac_layout.png

doc/cdac_layout.png: doc/cdac_layout.py build/layout/cdac.gds
	$(PYTHON_EXE) doc/cdac_layout.py build/layout/cdac.gds $@
# end of drawn DAC core

# Datasheet plots and table from a sign-off run's records, outside CI. The plots need a Python with
# matplotlib and NumPy: make datasheet SPEC=build/signoff/ligaro/spec RUN="CI run of commit abc1234"
SPEC ?= build/signoff/ligaro/spec
PLOT_PYTHON ?= python3
.PHONY: datasheet

datasheet:
	$(PLOT_PYTHON) doc/plots.py $(SPEC) doc
	tclsh doc/datasheet_table.tcl $(SPEC)/values.csv "$(RUN)" > doc/datasheet_table.rst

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

# Calibration benches only: the controller inside a probe that prints its residues and weights, the
# probe taken straight to the shots on C7 and C2, and copies of the co-simulation include that load them
.PHONY: probe

probe: build/cosim/ctrl_probe.vvp build/cosim/ctrl_probe.spice build/cosim/ctrl_shots.vvp build/cosim/ctrl_shots.spice

build/cosim/ctrl_probe.vvp: benches/ctrl_probe.sv $(RTL)
	@mkdir -p build/cosim
	$(call IVERILOG,-s ligaro_ctrl_probe benches/ctrl_probe.sv $(RTL) $(KIT_CELLS_V))

build/cosim/ctrl_probe.spice: spice/ctrl_cosim.spice
	@mkdir -p build/cosim
	sed 's|build/cosim/ligaro_ctrl.vvp|build/cosim/ctrl_probe.vvp|' $< > $@
	@grep -q 'ctrl_probe.vvp' $@ || { echo "no vvp path replaced in $<"; rm -f $@; exit 1; }

build/cosim/ctrl_shots.vvp: benches/ctrl_shots.sv benches/ctrl_probe.sv $(RTL)
	@mkdir -p build/cosim
	$(call IVERILOG,-s ligaro_ctrl_shots benches/ctrl_shots.sv benches/ctrl_probe.sv $(RTL) $(KIT_CELLS_V))

build/cosim/ctrl_shots.spice: spice/ctrl_cosim.spice
	@mkdir -p build/cosim
	sed 's|build/cosim/ligaro_ctrl.vvp|build/cosim/ctrl_shots.vvp|' $< > $@
	@grep -q 'ctrl_shots.vvp' $@ || { echo "no vvp path replaced in $<"; rm -f $@; exit 1; }

# The logic bench runs the controller around the analog macro model
AFE_MODEL ?= model/ligaro_afe.sv
CTRL_TB_CASE := +afe=tests/cases/ctrl_dead_comparator.txt

build/cosim/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/ligaro_ctrl.sv $(AFE_MODEL)
	@mkdir -p build/cosim
	$(call IVERILOG,-s ctrl_tb tests/ctrl_tb.sv rtl/ligaro_ctrl.sv $(AFE_MODEL) $(KIT_CELLS_V))

# The bench prints its failed checks as a figure for signoff, so the target reads that line.
check-ctrl: build/cosim/ctrl_tb.vvp
	set -o pipefail; vvp -n $< $(CTRL_TB_CASE) | tee build/cosim/ctrl_tb.log
	@grep -q '^failures = 0$$' build/cosim/ctrl_tb.log

# Calibration over more mismatch draws than the logic bench takes, outside CI: make cal-study DRAWS=100
DRAWS ?= 100

.PHONY: cal-study

cal-study: build/cosim/ctrl_tb.vvp
	@rm -rf build/cal_study && mkdir -p build/cal_study
	tclsh tests/cases/ctrl_draws.tcl build/cal_study $(DRAWS) 1001
	vvp -n $< $(CTRL_TB_CASE) +draw_folder=build/cal_study +draw_count=$(DRAWS) | tee build/cal_study/run.log

# Generic synthesis for the flip-flop count. The kit's Liberty is read only to declare sg13g2_lgcp_1.
synth-ctrl: rtl/ligaro_ctrl.sv
	@mkdir -p build/yosys
	TMPDIR=/tmp yosys -q -l build/yosys/ligaro_ctrl.log -p "read_liberty -lib \
		$(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
		read_slang rtl/ligaro_ctrl.sv; synth -top ligaro_ctrl; tee -o build/yosys/ligaro_ctrl.stat stat; \
		select -set every w:clk %co1:+[C] t:\$$_*DFF* %i; tee -o build/yosys/every_cycle.txt select -count @every"
	@grep -E 'DFF|lgcp' build/yosys/ligaro_ctrl.stat
	@every=$$(grep -o '^[0-9]*' build/yosys/every_cycle.txt); echo "flip-flops clocked every cycle: $$every"; \
		test -n "$$every" && test "$$every" -le 40
# end of controller

# Controller through the stock OpenROAD flow. The whole flow runs again after any change, because
# the flow's own make rules do not follow its configuration.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ligaro_ctrl/base
FLOW_LOGS := $(FLOW_WORK)/logs/ihp-sg13g2/ligaro_ctrl/base
FLOW_CORES := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
FLOW_INPUTS := rtl/ligaro_ctrl.sv $(addprefix flow/,config.mk ligaro_ctrl.sdc pins.tcl post_cts.tcl make_tracks.tcl fastroute.tcl)
FLOW_CORNERS := slow typical fast

.PHONY: flow

flow: build/flow/ctrl_delay.spice

$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	set -o pipefail; start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
		NUM_CORES=$(FLOW_CORES) $(FLOW_LOGS)/6_report.log > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -40 $(FLOW_WORK)/flow.log; exit 1; }; \
	echo "flow took $$(( $$(date +%s) - start )) s on $(FLOW_CORES) cores" | tee $(FLOW_WORK)/flow_time.txt

# Each corner in its own session: Liberty, extraction at that corner's RC and the SDC
build/flow/timing/%.rpt: $(FLOW_RESULTS)/6_final.odb flow/routed_timing.tcl flow/ligaro_ctrl.sdc
	@mkdir -p build/flow/timing
	LIGARO_CORNER=$* LIGARO_RESULTS=$(FLOW_RESULTS) LIGARO_OUT=$(CURDIR)/build/flow/timing \
		openroad -no_init -no_splash -exit flow/routed_timing.tcl > build/flow/timing/$*.log 2>&1 \
		|| { tail -20 build/flow/timing/$*.log; exit 1; }
	@test -s $@

build/flow/ctrl_delay.spice: $(FLOW_CORNERS:%=build/flow/timing/%.rpt) measure/flow_delay.tcl measure/flowreport.tcl
	tclsh measure/flow_delay.tcl build/flow/timing $@

# Activity for the power bench: the logic bench dumps 15 conversion frames after a calibration
.PHONY: activity

activity: build/power/ctrl_activity.vcd

build/power/ctrl_activity.vcd: build/cosim/ctrl_tb.vvp
	@mkdir -p build/power
	vvp -n $< $(CTRL_TB_CASE) +vcd=$@ > build/power/ctrl_activity.log
	@grep -q '^failures = 0$$' build/power/ctrl_activity.log && test -s $@ || { tail -20 build/power/ctrl_activity.log; rm -f $@; exit 1; }
# end of controller flow


# Real-number model under Verilator, with our own clock gate in place of the kit's UDP model.
# The LSB weight registers are printed once the controller has them.
.PHONY: model

MODEL_SOURCES := model/ligaro_model.sv model/ligaro_afe.sv model/sg13g2_lgcp_1.sv rtl/ligaro_ctrl.sv
MODEL_DEFINES = $(if $(shell grep -l 'lsb_weight' rtl/ligaro_ctrl.sv),-DLIGARO_LSB_WEIGHTS)

model: build/model/ligaro_model

build/model/ligaro_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -O2 --build-jobs 2 -Wno-IMPLICITSTATIC $(MODEL_DEFINES) --top-module ligaro_model \
		-Mdir build/model/obj -o ../ligaro_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -30 build/model/verilator.log; exit 1; }

# Known answers of the macro model in Icarus
.PHONY: check-afe

build/model/afe_tb.vvp: tests/afe_tb.sv model/ligaro_afe.sv
	@mkdir -p build/model
	iverilog -g2012 -s afe_tb -o $@ $^

# Files with a partial or mixed weight set must stop the model
AFE_REFUSED := tests/cases/afe_some_sides.txt tests/cases/afe_mixed_sets.txt

check-afe: build/model/afe_tb.vvp
	vvp -n $< +afe=tests/cases/afe_known.txt +sides=tests/cases/afe_sides.txt
	@for file in $(AFE_REFUSED); do \
		if vvp -n $< +afe=$$file > build/model/afe_refused.log 2>&1 \
			|| ! grep -q 'ligaro_afe: .*give all of w2' build/model/afe_refused.log; then \
			echo "ligaro_afe did not refuse $$file"; cat build/model/afe_refused.log; exit 1; fi; \
		echo "ligaro_afe refused $$file"; done
# end of model


convert: netlists cosim model flow
	signoff sim $(CONFIG) convert --corner $(CORNER)

# One bench at one corner while working: make sim BENCH=sampler CORNER=tt
sim: netlists cosim flow activity
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Both configurations run even when the first fails, and the target fails if either did.
test: netlists cosim probe layout model check-afe flow activity check-ctrl
	tclsh tests/all.tcl
	status=0; for config in signoff/cdac.toml $(CONFIG); do signoff run $$config || status=1; done; exit $$status

# Crossings of the specification's ranges, outside CI: each block's shortest bench at the corners of
# crossings/crossings.toml, convert's hold droop fast and hot at the low supply, and the whole circuit
# starting up at ss_cold. Results are recorded in doc/crossings.rst.
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_hot_hv,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := comparator_hold comparator_recovery comparator_noise startup bootstrap_stress bpdrv dac_step
JOBS ?= 2

crossings: netlists cosim flow
	@mkdir -p build/crossings
	-set -o pipefail; signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) \
		--out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	-set -o pipefail; signoff sim crossings/crossings.toml convert --corner ff_hot_lv --out build/crossings/convert \
		2>&1 | tee build/crossings/convert.log
	-set -o pipefail; signoff sim crossings/crossings.toml startup_whole --corner ss_cold --out build/crossings/startup_whole \
		2>&1 | tee build/crossings/startup_whole.log

# Calibration on the whole circuit, outside CI: make calibration-whole CORNER=tt. The model runs first at
# the same corner without mismatch, because the deck's post script compares the weights with its run.
calibration-whole: netlists probe layout model flow
	@mkdir -p build/crossings
	set -o pipefail; signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 \
		--out build/crossings/calibration_model_$(CORNER) 2>&1 | tee build/crossings/calibration_model_$(CORNER).log
	set -o pipefail; signoff sim crossings/crossings.toml calibration_whole --corner $(CORNER) \
		--out build/crossings/calibration_whole_$(CORNER) 2>&1 | tee build/crossings/calibration_whole_$(CORNER).log

clean:
	rm -rf build
