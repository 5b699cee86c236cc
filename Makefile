# thumod build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

NETLIST := build/netlist
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_HOME := $(abspath build/xschem-home)

.PHONY: all netlist logic logic-reset test sim-tt signoff clean

all: netlist logic

# leaf netlists from xschem
netlist: $(LEAVES:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(NETLIST) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(NETLIST) $<
	@test -s $@

# conversion logic for ngspice's d_cosim (Icarus)
LOGIC := build/logic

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

clean:
	rm -rf build
