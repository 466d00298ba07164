# ----------------------------------------------------------------------------
# constraint.sdc  Timing of howl_sar at the 250 kHz bit clock
# ----------------------------------------------------------------------------

current_design howl_sar

set period_ns 4000.0
set port_ns   [expr {0.2 * $period_ns}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The search steps on the falling edge of clk through an inverter and the
# gate AND, and the gate latch is open while clk is high. Both are timed from
# this one clock, so no generated clock is declared.
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# The gate latch opens on the rising edge, and the gate must already be
# blocked by clk high when the latch output moves. OpenSTA pairs this gating
# hold check with the rising edge a period earlier, which hides the race, so
# the hold edge is moved back to the latch's own opening edge.
set_multicycle_path -hold -1 -from [all_registers -level_sensitive]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# cmp is the StrongARM decision, taken on the rising edge. en, bias_ok and thr
# are quasi-static and get the same budget.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max $port_ns [all_inputs -no_clocks]
set_input_delay  -clock clk -min 0        [all_inputs -no_clocks]
set_output_delay -clock clk -max $port_ns [all_outputs]
set_output_delay -clock clk -min 0        [all_outputs]
