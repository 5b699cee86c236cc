# Synthesis of thumod_ctrl to sky130_fd_sc_hd cells, for simulation at transistor level
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic/thumod_ctrl_gates

# cells a flow would not place
set avoid {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *buf_16 *bufbuf* *sdf* *einv* *ebuf* *clkinvlp* *conb*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

# the kit cells that the RTL instantiates in synthesis (clock gates, the reset-time clock selections)
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/thumod_ctrl.sv --top thumod_ctrl
hierarchy -check -top thumod_ctrl
synth -top thumod_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# ports joined to each other or to a constant get a buffer, so the netlist has no assign
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

tee -o $out.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out.v
