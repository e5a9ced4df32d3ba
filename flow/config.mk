export DESIGN_NAME = phemul_ctrl
export PLATFORM    = sky130hd

# SOURCES
# PROJECT_ROOT is set by flow/flow.tcl.
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/phemul_ctrl.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/phemul_ctrl.sdc

# CORNERS
# Synthesis maps at tt. Placement, the tree and routing are repaired and
# timed at the slow and fast corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# At 35% utilisation the detailed router began with about 1,400 violations
# and took 8 of the run's 12 CPU-minutes; at 25% the whole run takes 9.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# RUN TIME
# The IR drop analysis is left out of the final report, which only times
# the block and counts routing violations. Sign-off starts the flow late,
# after the loop's runs, so the router gets two threads to keep it off the
# end of the run (about 7 of its 10 CPU-minutes are detailed routing; four
# threads took 5.7 minutes and 13.5 CPU-minutes with the same figures).
export NUM_CORES = 2
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# SYNTHESIS
# The platform's adder map builds ripple chains of full adders, which miss
# setup at the slow corner on the tc window arithmetic, so ABC maps adders.
export ADDER_MAP_FILE :=

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
