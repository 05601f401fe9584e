current_design gusedge_ctrl

# A pattern that names no instance stops the run rather than dropping its constraint.
proc gusedge_cells {pattern} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} { error "gusedge_ctrl.sdc: no instance matches $pattern" }
  return $found
}

proc gusedge_pins {pattern} {
  set found [get_pins $pattern]
  if {[llength $found] == 0} { error "gusedge_ctrl.sdc: no pin matches $pattern" }
  return $found
}

# CLOCKS
set reference_period 4000
create_clock -name CLK -period $reference_period [get_ports CLK]

# DIVPRE is timed at its fastest. Band 0 at the fastest preset level (VDD - VCTRL 0.545 V) runs the
# ring at 13.437 GHz at ff_cold with passives at -20% (ring curves record at ff_cold, the fastest
# of the three), and the smallest ratio N = 4 gives 3.359 GHz, a 297.7 ps period.
set divpre_period 297
create_clock -name DIVPRE -period $divpre_period [get_ports DIVPRE]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R [all_inputs]
set_load 2.0 [all_outputs]

# PORT BUDGETS
# A fifth of the reference period outside, counted from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set port_share [expr {0.2 * $reference_period}]
set register_inputs [get_ports {addr[*] wdata[*] we}]
set control_outputs [all_outputs]

set_input_delay  {*}$outside -max $port_share $register_inputs
set_input_delay  {*}$outside -min 0           $register_inputs
set_output_delay {*}$outside -max $port_share $control_outputs
set_output_delay {*}$outside -min 0           $control_outputs

# ASYNCHRONOUS INPUTS
# The reset asserts without a clock and PHOK comes from the detector, so both meet only first
# synchroniser stages and asynchronous clears. They keep a setup bound of one DIVPRE period.
set asynchronous_inputs [get_ports {reset PHOK}]
set_input_delay -clock CLK 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency $divpre_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# CROSSINGS
# Every path between CLK and DIVPRE ends below, so no clock group is set. Each bound starts at the
# source clock, because synthesis merges some Gray registers with their binary count, and ends at
# the D pins, so the clears keep their own recovery checks.
set divcount_meta [gusedge_pins {divcount.sync_gray.meta*/D}]
set reference_meta [gusedge_pins {lockdet.sync_reference.meta*/D}]
set returned_meta [gusedge_pins {lockdet.sync_returned.meta*/D}]
set lost_meta [gusedge_pins {lockdet.sync_lost.meta*/D}]

# Each Gray bus is bound to one DIVPRE period, so its bits land within one count of each other.
set_max_delay -ignore_clock_latency $divpre_period -from [get_clocks DIVPRE] -to $divcount_meta
set_false_path -hold -from [get_clocks DIVPRE] -to $divcount_meta
set_max_delay -ignore_clock_latency $divpre_period -from [get_clocks CLK] -to $reference_meta
set_false_path -hold -from [get_clocks CLK] -to $reference_meta

# Single bits into first synchroniser stages
set_max_delay -ignore_clock_latency $divpre_period -from [get_clocks CLK] -to $returned_meta
set_false_path -hold -from [get_clocks CLK] -to $returned_meta
set_max_delay -ignore_clock_latency $divpre_period -from [get_clocks DIVPRE] -to $lost_meta
set_false_path -hold -from [get_clocks DIVPRE] -to $lost_meta

# The watchdog forces PRESET and closes CKEN without the reference, so that path is bound by one
# reference period from the lost flag, output delay included.
set watchdog_outputs [get_ports {PRESET CKEN}]
set lost_flag [gusedge_cells {lockdet.lost*}]
set_max_delay -ignore_clock_latency $reference_period -from $lost_flag -to $watchdog_outputs
set_false_path -hold -from $lost_flag -to $watchdog_outputs
