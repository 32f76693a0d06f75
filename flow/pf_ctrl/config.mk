# Control logic in the stock flow

export PLATFORM = sky130hd
export DESIGN_NAME = pf_ctrl
export DESIGN_NICKNAME = pf_ctrl

CTRL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/pf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_ROOT)/flow/pf_ctrl/pf_ctrl.sdc

# Fixed die for twelve cells
# The core must hold at least one met4 and one met5 strap of the platform grid, whose pitch is 27 um.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# Repair at both ends of the supply and temperature range
# The kit has no view at 1.7 V, so the slow view at 1.6 V and 100 C and the fast one at 1.95 V and -40 C
# lie just outside the macro's supply and temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
