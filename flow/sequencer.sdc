source /opt/signoff/sdc.tcl

set clk_period 2000.0

# clock
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_load 0.02 [get_ports {cds_hold lpf_bypass valid}]
set_max_fanout 8 [current_design]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# outputs settle within 5% of the period after the edge that moves them, and valid moves on the fall
set settle [expr {0.05 * $clk_period}]
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$clk_period - $settle}] [get_ports {cds_hold lpf_bypass}]
set_output_delay {*}$outside -min 0.0 [get_ports {cds_hold lpf_bypass}]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - $settle}] [get_ports valid]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports valid]

# rst_n comes from an always-on latch on pd and has no clock, and the synchroniser takes its release at
# any time. its paths are bounded to 1% of the period instead, counted from its change at the port.
set_input_delay {*}$outside -max 0.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.01 * $clk_period}] -from [get_ports rst_n]
# an asynchronous release has no removal relation to clk
set_false_path -hold -from [get_ports rst_n]
