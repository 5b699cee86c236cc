# thumod build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

NETLIST := build/netlist
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_HOME := $(abspath build/xschem-home)

.PHONY: all netlist drivers layout layout-png logic logic-reset logic-gates logic-power logic-flow logic-slack model \
	logic-bench datasheet-plots test crossings ota-crossings threshold-study clean

all: netlist drivers layout logic logic-gates logic-flow logic-power model

# the quantizer core in Magic: one script a leaf cell, and the core as their placement;
# each cell is drawn in its own folder (the kit's generators save their devices beside it)
LAYOUT := build/layout
LAYOUT_LEAVES := comparator adder_array bootstrap_switch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(foreach c,$(LAYOUT_LEAVES) quantizer_core,$(LAYOUT)/$(c)/$(c).gds)

define draw
$(LAYOUT)/$(1)/$(1).gds: layout/$(1).tcl layout/lib.tcl layout/run.tcl
	@rm -rf $(LAYOUT)/$(1) && mkdir -p $(LAYOUT)/$(1)
	cd $(LAYOUT)/$(1) && $(MAGIC) $(abspath layout/run.tcl) $(1) </dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $$@
endef
$(foreach c,$(LAYOUT_LEAVES) quantizer_core,$(eval $(call draw,$(c))))
$(LAYOUT)/quantizer_core/quantizer_core.gds: $(foreach c,$(LAYOUT_LEAVES),$(LAYOUT)/$(c)/$(c).gds)

# the picture of the core in doc/ (committed; redrawn by hand after a layout change)
layout-png: $(LAYOUT)/quantizer_core/quantizer_core.gds
	$${PYTHON_EXE:-python3} layout/png.py $< doc/quantizer_core_layout.png

# leaf netlists from xschem
netlist: $(LEAVES:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(NETLIST) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(NETLIST) $<
	@test -s $@

# the switch drivers as simulated: their kit cells extracted from the kit's own layouts in Magic
# (capacitance only, so with junction areas and the cells' wiring), ahead of the drivers' subcircuit
DRIVERS := build/drivers
DRIVER_CELLS := buf_1 buf_2 buf_4 buf_8 inv_1 inv_2 inv_4 inv_8
drivers: $(DRIVERS)/switch_drivers.spice

$(DRIVERS)/cells.stamp: layout/kit_cells.tcl
	@rm -rf $(DRIVERS) && mkdir -p $(DRIVERS)
	cd $(DRIVERS) && $(MAGIC) $(abspath layout/kit_cells.tcl) $(DRIVER_CELLS:%=sky130_fd_sc_hd__%) </dev/null \
		> magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@touch $@

$(DRIVERS)/switch_drivers.spice: $(NETLIST)/switch_drivers.spice $(DRIVERS)/cells.stamp layout/switch_drivers_netlist.tcl
	tclsh layout/switch_drivers_netlist.tcl $< $(DRIVERS) $(KIT_CELLS) $@

# conversion logic for ngspice's d_cosim (Icarus), and the stock flow's work folder
LOGIC := build/logic
FLOW_WORK := $(abspath build/flow)
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/thumod_ctrl/base

logic: $(LOGIC)/thumod_ctrl.vvp

$(LOGIC)/thumod_ctrl.vvp: rtl/thumod_ctrl.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $<

# reset test in Icarus: no output unknown after reset
logic-reset: $(LOGIC)/thumod_ctrl_reset.vvp
	vvp -n $<

$(LOGIC)/thumod_ctrl_reset.vvp: tests/logic/thumod_ctrl_reset.sv rtl/thumod_ctrl.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $^

# synthesised logic as kit cells at transistor level, for the power bench
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic-gates: $(LOGIC)/thumod_ctrl_gates.spice

$(LOGIC)/thumod_ctrl_gates.v: rtl/thumod_ctrl.sv synth/thumod_ctrl.tcl
	@mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/thumod_ctrl_gates.log -c synth/thumod_ctrl.tcl

$(LOGIC)/thumod_ctrl_gates.spice: $(LOGIC)/thumod_ctrl_gates.v synth/gates_spice.tcl
	tclsh synth/gates_spice.tcl $< $(KIT_CELLS) $@

# the routed logic's gate-level bench, whose activity gives OpenSTA the logic's power (benches/power.tcl)
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

logic-power: $(LOGIC)/power_logic_tb.vvp

$(LOGIC)/power_logic_tb.vvp: benches/power_logic_tb.sv $(FLOW_RESULTS)/6_final.v
	@mkdir -p $(LOGIC)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^ $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# the real-number model in Verilator: the logic as written around the analog loop
MODEL := build/model
MODEL_SOURCES := model/noise.sv rtl/thumod_ctrl.sv model/thumod_analog.sv model/thumod_model.sv
# the model's processes are behavioural (blocking, variable delays) and read only the nets that they act on
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-ZERODLY \
	-Wno-UNUSEDSIGNAL

model: $(MODEL)/obj/thumod_model

$(MODEL)/obj/thumod_model: $(MODEL_SOURCES)
	@mkdir -p $(MODEL)
	verilator $(VERILATOR_FLAGS) --top-module thumod_model -Mdir $(MODEL)/obj -o thumod_model $^ \
		> $(MODEL)/build.log 2>&1 || { tail -30 $(MODEL)/build.log; exit 1; }

# self-checking logic bench: thumod_ctrl around the model's ideal loop, one run a mode (fast, then slow).
# The flops start from random levels (two-state simulation has no unknown), with a fixed seed a run.
LOGIC_BENCH := build/logic_bench
LOGIC_BENCH_SOURCES := model/noise.sv rtl/thumod_ctrl.sv model/thumod_analog.sv benches/logic_bench.sv
LOGIC_BENCH_RUN := +ideal +vdd=1.8 +verilator+rand+reset+2 +verilator+quiet

logic-bench: $(LOGIC_BENCH)/obj/logic_bench
	$< $(LOGIC_BENCH_RUN) +mode=0 +verilator+seed+1
	$< $(LOGIC_BENCH_RUN) +mode=1 +verilator+seed+2

$(LOGIC_BENCH)/obj/logic_bench: $(LOGIC_BENCH_SOURCES)
	@mkdir -p $(LOGIC_BENCH)
	verilator $(VERILATOR_FLAGS) --build-jobs 2 --x-initial unique --top-module logic_bench \
		-Mdir $(LOGIC_BENCH)/obj -o logic_bench $^ > $(LOGIC_BENCH)/build.log 2>&1 \
		|| { tail -30 $(LOGIC_BENCH)/build.log; exit 1; }

# the datasheet's plots from a sign-off run's model and power benches (committed; redrawn by hand with
# gnuplot, from Debian's gnuplot-nox): make datasheet-plots RUN=build/signoff/thumod/spec LABEL="CI run of <commit>"
RUN ?= build/signoff/thumod/spec
datasheet-plots:
	tclsh meas/plots.tcl $(RUN) doc "$(LABEL)"

# the stock OpenROAD flow from scratch: the routed netlist and its extracted parasitics are build products,
# read by the power bench and by the logic_flow bench
logic-flow: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/thumod_ctrl.sv flow/config.mk flow/thumod_ctrl.sdc
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(MAKE) -s -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) \
		THUMOD_ROOT=$(CURDIR) finish > $(FLOW_WORK).log 2>&1 || (tail -40 $(FLOW_WORK).log; exit 1)
	@test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_RESULTS)/6_final.spef

# route violations and slack at the slow and fast corners of the routed build; runs no flow
logic-slack:
	@test -s $(FLOW_RESULTS)/6_final.odb || { echo "no routed thumod_ctrl in $(FLOW_RESULTS): make logic-flow"; exit 1; }
	FLOW_RESULTS=$(FLOW_RESULTS) FLOW_REPORTS=$(FLOW_WORK)/reports/sky130hd/thumod_ctrl/base \
		openroad -no_init -exit flow/slack.tcl

# the project's own tests
test: logic-power
	tclsh tests/run.tcl

# each block's shortest bench at the range crossings that the sign-off corners leave out (not in CI);
# the table lands in build/signoff/crossings/spec/table.md and is recorded in doc/crossings.md
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc
CROSSING_BENCHES := ota1_ac ota2_ac ota1_noise ota1_startup int1_step switch_ron modulator_fast \
	comparator_offset quantizer_levels bootstrap control_frame

crossings: all
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/signoff/crossings

# the OTAs' loop-gain benches at every crossing of 1.62 and 1.98 V with 0 and 85 degC for tt, ss and ff
# transistors (the sign-off corners among them) and at the two passive crossings; recorded in doc/crossings.md
OTA_GRID := tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_hot_high,ff_cold_low,ff_cold_high
OTA_CROSSINGS := tt,ss_cold,ss_hot,ff_hot,$(CROSSINGS),$(OTA_GRID)

ota-crossings: netlist layout
	signoff sim sweeps/crossings.toml ota1_ac ota2_ac --corner $(OTA_CROSSINGS) -j 8 --out build/signoff/ota-crossings

# what the SAR thresholds' errors cost in SNDR, from the parameters of a model run at a corner (not in CI;
# recorded in doc/design-notes/threshold-error-cost.md): make threshold-study CORNER=ss_cold
CORNER ?= tt
threshold-study: model
	signoff sim signoff/thumod.toml model --corner $(CORNER) --out build/signoff/threshold-$(CORNER)
	tclsh sweeps/threshold_error.tcl build/signoff/threshold-$(CORNER)/spec/model/$(CORNER)/parameters.txt \
		build/threshold_study/$(CORNER) 0 1 2 4 8

clean:
	rm -rf build
