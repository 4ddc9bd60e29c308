# cam_ctrl constraints

current_design cam_ctrl

# Clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port groups
set chip_inputs [get_ports {rst_n key[*] mask[*] se wdata[*] waddr[*] we}]
set core_inputs [get_ports {match[*]}]
set core_outputs [get_ports {k1[*] k0[*] sen wdata_q[*] wen wsel[*]}]
set chip_outputs [get_ports {hit addr[*] match_out[*]}]

# Drivers and loads
# Every output drives one buf_2 input of the controller's view in cells/cam_ctrl.spice (about 2 fF)
# and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Chip ports, from the mean clock arrival at the registers
# The chip launches the inputs and takes hit, addr and match_out on the same rising edge as the
# controller's registers, with 2 ns of the period left to its own flops and wires.
source /opt/signoff/sdc.tcl
set at_registers [at_mean_arrival clk]
set_input_delay {*}$at_registers -max 2.0 $chip_inputs
set_input_delay {*}$at_registers -min 0.0 $chip_inputs
set_output_delay {*}$at_registers -max 2.0 $chip_outputs
set_output_delay {*}$at_registers -min 0.0 $chip_outputs

# Match inputs, from the clk pin
# The sense latches open only after the falling edge and close at the rising edge, and a search
# ends at most 3.5 ns after the falling edge, so match settles by 8.5 ns and never moves before 5 ns.
set_input_delay -clock clk -max 8.5 $core_inputs
set_input_delay -clock clk -min 5.0 $core_inputs

# Core-facing outputs, from the clk pin
# They must be stable at the core's buffers by the falling edge, 5 ns after the rising edge.
set_output_delay -clock clk -max 5.0 $core_outputs

# Output hold on the core-facing outputs
# clk_phase's eval falls 0.298 ns after the rising clk edge in row_search at ff_085C_1v98, and no
# output may move until 100 ps after that, so the shortest clock-to-output is 0.398 ns.
set_output_delay -clock clk -min -0.398 $core_outputs
