# Load the routed controller with its parasitics, and its constraints on the built clock tree
# ctrl_sta.tcl and ctrl_timing.tcl source this with CTRL_LIB, CTRL_RESULTS and CTRL_SDC set.

read_liberty $::env(CTRL_LIB)
read_verilog $::env(CTRL_RESULTS)/6_final.v
link_design cam_ctrl
read_spef $::env(CTRL_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(CTRL_SDC)
