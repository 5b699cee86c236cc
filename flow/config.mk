# thumod_ctrl through the stock OpenROAD flow on sky130hd
export DESIGN_NAME = thumod_ctrl
export DESIGN_NICKNAME = thumod_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(THUMOD_ROOT)/rtl/thumod_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(THUMOD_ROOT)/flow/thumod_ctrl.sdc

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# repair at both corners of the sign-off
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# two cores, beside the analog simulations
export NUM_CORES = 2
