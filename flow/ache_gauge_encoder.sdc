# ==============================================================================
# ache_gauge_encoder.sdc  encoder constraints at 250 MS/s
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# The flow reads this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Thermometer inputs
# ------------------------------------------------------------------------------
# The latches hold from the falling edge and open again on the rising edge,
# when the registers capture. The late arrival therefore counts from the
# falling edge, and the early arrival from the rising edge plus the latch's
# clock-to-Q, so that the race at the rising edge is held to a hold check.
set therm_inputs [get_ports {therm[*]}]

set_input_delay -clock clk -clock_fall -max 0.5 $therm_inputs
set_input_delay -clock clk -min 0.1 -add_delay  $therm_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y  $therm_inputs

# ------------------------------------------------------------------------------
# Brown-out code and reset
# ------------------------------------------------------------------------------
# BO_CODE is set at the pins and is static in operation. It gets the budget
# of a register in the same clock domain.
set bo_code_inputs [get_ports {bo_code[*]}]

set_input_delay -clock clk -max 1.0 $bo_code_inputs
set_input_delay -clock clk -min 0.1 $bo_code_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $bo_code_inputs

# RST_N is asserted asynchronously and released through the reset
# synchroniser, so its delay bounds the recovery and removal checks of the
# flops that it resets.
set reset_input [get_ports rst_n]

set_input_delay -clock clk -max 1.0 $reset_input
set_input_delay -clock clk -min 0.1 $reset_input
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $reset_input

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# 1 ns from the clock at the pin to code and brownout at the pins, each
# loaded by one kit inverter.
set outputs        [get_ports {code[*] brownout}]
set output_budget  1.0

set_output_delay -clock clk -max [expr {$clk_period - $output_budget}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.005 $outputs
