# isavo_ctrl through the stock OpenROAD-flow-scripts flow, platform sky130hd (flow/ctrl_flow.sh
# runs it with WORK_HOME in build/flow; FLOW_ROOT is the project's root, set by that script).
export DESIGN_NAME     = isavo_ctrl
export DESIGN_NICKNAME = isavo_ctrl
export PLATFORM        = sky130hd

# The RTL is SystemVerilog (generate blocks, an elaboration-time $error on the counts): Yosys
# reads it through its built-in read_slang, not read_verilog.
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/isavo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/isavo_ctrl/constraint.sdc

# The flow repairs at both sign-off corners, not at its default typical one. Logic supply
# 1.62-1.98 V, -40 to 125 C (the specification); the kit has no Liberty at 1.62 V or 125 C:
#   slow: ss, 1.60 V (the nearest below 1.62 V), -40 C: at 1.60 V the cells are in temperature
#         inversion and the -40 C view is the slower of the two at 1.60 V on this block's
#         critical path (design notes, Milestone three: the sequencer);
#   fast: ff, 1.95 V (the highest the kit has), -40 C: the least hold slack of the two at 1.95 V.
# The 5% derate (constraint.sdc) covers 1.60 vs 1.62 V and 100 C vs 125 C.
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 110 cells: a small core at low density routes without congestion, and stays larger than
# one pitch of the met4/met5 power straps (27 um).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair hold to a small margin above zero, so that the routed result keeps it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5
