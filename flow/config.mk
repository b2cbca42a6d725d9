export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# timing at both ends of the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# the tree is repaired in post_cts.tcl, after the SDC is read again with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# slack at each corner on its own, for the bench
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_report.tcl
