export DESIGN_NAME = bl_clkdiv
export DESIGN_NICKNAME = bl_clkdiv
export PLATFORM = sky130hd

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/bl_clkdiv.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# CORNERS
# The kit has no view at 125 C or 1.98 V, so the nearest slow and fast ones stand in.
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORTS
# buffer_ports otherwise picks a delay cell (clkdlybuf4s15_1), which would put a slow,
# lopsided edge on clk_div ahead of the clock generator.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

export NUM_CORES = 2
