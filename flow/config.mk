# thumod_ctrl through the stock OpenROAD flow on sky130hd
export DESIGN_NAME = thumod_ctrl
export DESIGN_NICKNAME = thumod_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(THUMOD_ROOT)/rtl/thumod_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(THUMOD_ROOT)/flow/thumod_ctrl.sdc

# denser than the first cut's 25 % and 0.5 (doc/design-notes/logic-flow-routing.md) for shorter wires; it
# routes clean, and 55 % with 0.8 gave more wire, not less (doc/design-notes/logic-power-routed.md)
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.7

# The outputs drive only the switch drivers' inputs (2 to 27 fF) and the inputs come from the modulator's
# own cells, so the ports need no buffers of their own.
export DONT_BUFFER_PORTS = 1

# The clock trees: 81 flops on one clock net and three clock gates, at 8 MHz at most, so the small clock
# buffers serve, and every clkbuf_16 or dummy load toggles for nothing. The gated trees are not balanced
# against the ungated one with delay buffers: hold repair on the few paths that need it costs less power
# than a string of buffers toggling every clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
	-sink_clustering_size 30 -sink_clustering_max_diameter 100 \
	-delay_buffer_derate 0 -no_insertion_delay -dont_use_dummy_load

# repair at both corners of the sign-off; the hold margin covers the flow's estimate against sign-off's
# (within 25 ps on a small block), not more
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# two cores, beside the analog simulations
export NUM_CORES = 2
