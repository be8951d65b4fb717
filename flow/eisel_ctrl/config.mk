EISEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
EISEL_ROOT := $(abspath $(EISEL_FLOW)/../..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = eisel_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(EISEL_ROOT)/rtl/eisel_ctrl.sv
export SDC_FILE = $(EISEL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# ss_n40C_1v60 is the slower of the two 1.60 V slow views (temperature
# inversion) and sits at the ss_cold corner. ff_n40C_1v95 sits at ff_cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PLACEMENT
# The resizer buffers the ports with a delay cell (clkdlybuf4s15_1) unless told
# otherwise, which leaves slow edges on the switch gates.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
# The die is sized for the power straps (27 um pitch on met4 and met5) and
# the 31 pins, not for the few dozen cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# SEED
export OR_SEED = 1
