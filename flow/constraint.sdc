# ----------------------------------------------------------------------------
# constraint.sdc  control logic at 50 MHz
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Environment
# ============================================================================

set inputs  [get_ports {rst_n sel[*] pd}]
set outputs [get_ports {ch[*] pd_ana park}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# Each output drives the switch gates and inverters of one mux channel, the
# park device, or the bias and core power-down gates, across the analog area
# (pF).
set_load 0.02 $outputs

set_max_fanout     8   [current_design]
set_max_transition 1.0 [current_design]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ============================================================================
# Ports
# ============================================================================
# The inputs, rst_n included, are taken as launched by registers of the
# chip's digital core on the same clock. The core keeps 8 ns of the period
# for its clock-to-output and logic, and its earliest change may come right
# at the edge. The outputs feed switch gates and the bias, which sample
# nothing, so they only have to settle within half the period, well inside
# the open cycles of a channel change, and carry no hold requirement.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 8.0  $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
