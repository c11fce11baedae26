# ----------------------------------------------------------------------
# config.mk  ilcm_logic through the stock OpenROAD-flow-scripts, sky130hd
# ----------------------------------------------------------------------
# Run by flow/run.tcl as make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this
# file> WORK_HOME=<run folder> NUM_CORES=1, so every path here counts from
# this file's folder. OR_SEED is not set: on one thread the flow repeats
# itself (the run by hand and the sign-off's run of 2026-12-26 gave the
# same figures to the last digit).

ILCM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ILCM_ROOT := $(abspath $(ILCM_FLOW)/..)

export DESIGN_NAME     = ilcm_logic
export DESIGN_NICKNAME = ilcm_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ILCM_ROOT)/rtl/ilcm_sync.sv \
                       $(ILCM_ROOT)/rtl/ilcm_reset_sync.sv \
                       $(ILCM_ROOT)/rtl/ilcm_logic.sv
export SDC_FILE      = $(ILCM_FLOW)/constraint.sdc

# The SDC again after the tree (flow/post_cts.tcl): the flow unsets
# SDC_FILE before that step, so the path goes under a name of its own
export ILCM_SDC_FILE = $(ILCM_FLOW)/constraint.sdc
export ILCM_PAD_TCL  = $(ILCM_FLOW)/pad.tcl

# ----------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------

# SystemVerilog through slang, as benches/logic/synth.tcl reads it
export SYNTH_HDL_FRONTEND = slang

# The SDC is in ns, and the flow's scan of it would hand ABC 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Mapping of the stock script, which gave the fewest cells (synthesis
# alone, 2026-12-26; benches/logic/synth.tcl's plain mapping gives 848
# cells and 8315 um2):
#   ABC speed script (the default)            948 cells  9325 um2
#   speed, SYNTH_ARGS = -noabc               1002 cells  9702 um2
#   speed, no adder map (ADDER_MAP_FILE =)   1025 cells  9465 um2
#   ABC area script (ABC_AREA = 1)           1185 cells  9418 um2
#   area script, SYNTH_ARGS = -noabc         1344 cells 10013 um2
#   area script, no adder map                1182 cells  9000 um2
# so -noabc does not help here and is left out
export ABC_AREA = 0

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# The IP is used at 1.71 to 1.89 V and -40 to 125 C. No kit Liberty sits
# at 1.71 V or 125 C, so each corner is the one that bounds that range:
#   slow  ss, -40 C, 1.60 V: 0.11 V under the IP's lowest supply. At 1.60 V
#         the cells are slower cold than hot (temperature inversion): on
#         the unplaced netlist of benches/logic/synth.tcl the worst
#         register path arrives at 14.99 ns with ss_n40C_1v60 against
#         14.33 ns with ss_100C_1v60, so -40 C, not the hot end, is the
#         slow one, and 125 C lies on the fast side of 100 C.
#   fast  ff, -40 C, 1.95 V: 0.06 V over the IP's highest supply, at the
#         cold end, which at 1.95 V gives the shortest register-to-register
#         hold path of the ff views (0.18 ns of hold slack against 0.20 ns
#         with ff_100C_1v95, same netlist).
# Synthesis maps with the platform's typical view (LIB_FILES).
ILCM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ILCM_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ILCM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export ILCM_TYPICAL_LIB = $(ILCM_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# conb_1 beside some cells breaks the kit's npc.2 rule ('signoff help
# closing'): flow/pad.tcl pads it by one site before each legalisation
export PRE_DETAIL_PLACE_TCL = $(ILCM_FLOW)/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ILCM_FLOW)/pad.tcl
export PRE_CTS_TCL = $(ILCM_FLOW)/pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ILCM_FLOW)/pad.tcl

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------

# The stock repair after the tree is skipped: flow/post_cts.tcl reads the
# SDC again with the tree built and repairs both corners then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ILCM_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
