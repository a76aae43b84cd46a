export DESIGN_NAME = catsy_ctrl
export PLATFORM    = sky130hd

CATSY_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(abspath $(CATSY_FLOW)/../rtl/catsy_ctrl.sv)
export SDC_FILE      = $(CATSY_FLOW)/catsy_ctrl.sdc

# FLOORPLAN
# Five cells need far less, but the power grid's straps are 27 um apart and the core must hold a pair.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# CORNERS
# The kit's views nearest to the specification's ss_cold and ff_hot
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# REPAIR
# Without a setup margin the resizer stops at zero slack with a smaller driver on ENA.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.05

# PLACEMENT
# Timing-driven placement removes every buffer first, and buffer_ports never puts one back on a
# port-to-port wire, so the SW lines would be left without a driver. Port buffers are left out
# because one more stage on EN costs about 0.3 ns at the slow corner.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
