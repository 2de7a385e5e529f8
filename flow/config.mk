# Sinpa logic on sky130hd

export DESIGN_NAME = sinpa_logic
export DESIGN_NICKNAME = sinpa_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(SINPA_ROOT)/rtl/sinpa_logic.sv \
                       $(SINPA_ROOT)/rtl/sinpa_sequencer.sv \
                       $(SINPA_ROOT)/rtl/sinpa_calibration.sv \
                       $(SINPA_ROOT)/rtl/sinpa_correction.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SINPA_ROOT)/flow/constraint.sdc

# slow and fast corners, repaired together
# At 1.60 V the kit's ss cells are slower cold than hot, so the slow corner is the cold one.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# small die, two threads to share the machine
export NUM_CORES = 2
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINPA_ROOT)/flow/post_cts.tcl
export SINPA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# worst slack of each corner for the bench
export POST_FINAL_REPORT_TCL = $(SINPA_ROOT)/flow/corner_slack.tcl
