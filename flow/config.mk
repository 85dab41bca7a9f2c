export DESIGN_NAME = ldd_seq
export DESIGN_NICKNAME = ldd_seq
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(PROJECT_DIR)/flow/ldd_seq.sdc
export LDD_SEQ_SDC = $(SDC_FILE)

# corners
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is larger than the logic needs, so that the kit's power grid has a met4 and a met5 strap on it.
export DIE_AREA = 0 0 46 46
export CORE_AREA = 6 6 40 40
export PLACE_DENSITY = 0.5

# cells
# Keep dlygate4sd3_1 out, because the kit's ss model of its 0.42 um by 0.5 um hvt pfets leaks
# 1.3 uA at 85 C.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
