# volbiq_trim through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Run by benches/flow.tcl (`make flow`), which sets WORK_HOME to its run folder,
# so that nothing is written into the project or $FLOW_HOME:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk WORK_HOME=<run folder>
# Paths below count from this file's folder.
VOLBIQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
VOLBIQ_ROOT := $(abspath $(VOLBIQ_FLOW)/..)
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = volbiq_trim
export DESIGN_NICKNAME = volbiq_trim
export PLATFORM        = sky130hd

export VERILOG_FILES = $(VOLBIQ_ROOT)/rtl/volbiq_trim.sv
export SDC_FILE      = $(VOLBIQ_FLOW)/volbiq_trim.sdc

# The flow repairs every corner it is given: the slow library at the low end of
# the supply (1.60 V, -40 C; the filter's range is 1.62-1.98 V, -20..85 C) and
# the fast one at the high end (1.95 V, -40 C). flow/sta.tcl times the routed
# result at the same two libraries with a 5 % derate.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.1 ns beyond zero, so that the -5 % early derate of
# flow/sta.tcl (about 0.02 ns on a 0.3-0.4 ns clock-to-Q at the fast corner)
# leaves positive hold slack.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# 7 flip-flops and a few gates: a 60 x 60 um die with a 40 x 40 um core holds
# them with one met4 and one met5 power stripe of the platform's grid (pitch
# about 27 um) and room for the 11 pins.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.40

