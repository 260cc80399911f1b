# ==============================================================================
# constraint.sdc : ermis_ctrl timing constraints, ps and fF
# ==============================================================================

source /opt/signoff/sdc.tcl

current_design ermis_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set ref_period 4000
set div_period 900

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# div_clk is fastest in the band search, not in lock. Band 0 at vcmid reaches
# 15.7 GHz at ff, which gives 1020 ps at N = 16, so 900 ps leaves about 12%.
create_clock -name div_clk -period $div_period [get_ports div_clk]

# The edge count crosses in Gray code and the monitor's flags through two-flop
# synchronisers, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# The monitor's gap count and its long-loss flag move only after lost is set,
# when the pumps are gated off and the ring stays near its lock frequency. div_clk
# is then within twice the reference rate (2000 ps), so two periods are allowed.
set gap_registers [get_cells {u_ref_monitor.gap* u_ref_monitor.lost_long*}]
set_multicycle_path -setup 2 -to $gap_registers
set_multicycle_path -hold  1 -to $gap_registers

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 $outputs

# Budgets count from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival ref_clk]
set_input_delay  -max 1200 {*}$outside $inputs
set_input_delay  -min 0    {*}$outside $inputs
set_output_delay -max 1200 {*}$outside $outputs
set_output_delay -min 0    {*}$outside $outputs
