# thumod build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

NETLIST := build/netlist
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_HOME := $(abspath build/xschem-home)

.PHONY: all netlist test sim-tt signoff clean

all: netlist logic

# leaf netlists from xschem
netlist: $(LEAVES:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(NETLIST) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(NETLIST) $<
	@test -s $@

# the project's own tests
test:
	tclsh tests/run.tcl

clean:
	rm -rf build
