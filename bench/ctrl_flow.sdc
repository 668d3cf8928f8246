# ----------------------------------------------------------------------------
# ctrl_flow.sdc  virtual clock and port budgets of ook_ctrl
# ----------------------------------------------------------------------------

current_design ook_ctrl

# virtual clock
# The logic has no register, so every path runs from an input port to an output port
# and is timed against a clock that has no source pin.
set period 10.0
create_clock -name vclk -period $period

# port budgets
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]

# drivers and loads
# CHIP carries the pin load of the channel. The other outputs drive switch gates,
# estimated at 50 fF each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.5  [get_ports chip]
set_load 0.05 [get_ports {on onb fast fastb}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
