# ------------------------------------------------------------------------------
# constraint.sdc  ·  search logic timing at 10 MHz
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design furl_search

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 100.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

# cells and nets, clock and data, at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

# CMP comes from the latch through a buf_1. The outputs feed the buf_1 to buf_4
# drivers of the analog blocks, about 10 fF with their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N START}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports CMP]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Half a cycle outside on each side. The latch that drives CMP fires on the
# STROBE edge a whole cycle before CMP is taken, and the analog blocks act on
# the outputs one or more cycles after they change.
set outside [at_mean_arrival CLK]
set inputs  [get_ports {RST_N START CMP}]

set_input_delay  {*}$outside -max [expr {0.5 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0                    $inputs
set_output_delay {*}$outside -max [expr {0.5 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                    [all_outputs]

# RST_N and START enter through synchronisers, so they keep only the setup bound
set_false_path -hold -from [get_ports {RST_N START}]
