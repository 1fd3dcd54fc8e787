# DWA encoder on sky130hd

export DESIGN_NAME = dwa_encoder
export DESIGN_NICKNAME = dwa_encoder
export PLATFORM = sky130hd

# Take the sources from the project that holds this file, wherever it is checked out
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/dwa_encoder.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corner libraries
# The kit has no library at 1.62 or 1.98 V. At 1.60 V its ss cells are slower cold than
# hot (median 6%, temperature inversion), so ss at -40 C and 1.60 V lies beyond the slow end
# of the 0 to 70 C, 1.62 to 1.98 V range. At 1.95 V most ff cells are also faster cold, but
# 1.95 V is the kit's highest supply, 30 mV short of 1.98 V. The SDC's 5% early derate
# covers that gap.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, so the extracted parasitics of the final report keep it positive
export HOLD_SLACK_MARGIN = 0.1

# Keep the core 5 um inside the die. With the default 1 um margin, a met4 strap's via stack
# at the core's right edge sat beside the met3 pins, and 9 spacing violations stayed.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

# Per-corner slack for the figures; the stock report gives only the worst of both corners
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Reproducible runs
export OR_SEED = 1
export NUM_CORES = 1
