current_design kt_divider

set clk_period 1000
set port_pct   0.2
set async_bound_ns 20

# REGISTER LOOKUP
# Registers are found by their synthesised names, and each ripple inverter by tracing a stage's
# output through any buffers or delay cells that repair has put in front of it.
proc divider_register {name} {
  set cells [get_cells -quiet "${name}\$*"]
  if {[llength $cells] != 1} { error "kt_divider.sdc: no single register $name" }
  return $cells
}

proc divider_pin {name pin} {
  return [get_pins -of_objects [divider_register $name] -filter "name == $pin"]
}

proc ripple_inverter {name} {
  set nets [get_nets -of_objects [divider_pin $name Q]]
  set seen {}
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
      set cell [get_cells -of_objects $load]
      set master [get_property $cell ref_name]
      if {[string match sg13g2_inv_* $master]} {
        return [get_pins -of_objects $cell -filter "direction == output"]
      }
      if {[regexp {^sg13g2_(buf|dlygate)} $master] && [get_full_name $cell] ni $seen} {
        lappend seen [get_full_name $cell]
        lappend nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
      }
    }
  }
  error "kt_divider.sdc: no inverter after $name"
}

# MAIN CLOCK
create_clock -name clk -period $clk_period [get_ports CLK]
# The ring oscillator's output inverter gives about 1 ns edges at typical and 2.5 ns at slow.
set_input_transition -min 1.0 [get_ports CLK]
set_input_transition -max 2.5 [get_ports CLK]

# DERIVED CLOCKS
# Stage k is clocked by the inverted output of stage k-1, the code register by the inverted WAKE
# and the NSEL sampling registers by stage 3's own output. Any of these clocks, even one on the
# inverter after a register, crashes the tree builder of OpenROAD 26Q2, so they are created once
# the tree is built. Until then those registers are untimed.
set derived_clocks {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # Inverting the divided clock puts its rising edges where the count goes from odd to even, as
  # after reset.
  set master clk
  for {set stage 1} {$stage < 10} {incr stage} {
    set previous "stage\[[expr {$stage - 1}]\].bit_value"
    create_generated_clock -name stage_clock_$stage -source [divider_pin $previous CLK] \
      -master_clock $master -divide_by 2 -invert [ripple_inverter $previous]
    set master stage_clock_$stage
  }

  # The edges stand for the shortest interval, 16 periods. WAKE rises as the count wraps to zero
  # and falls as it leaves zero. Longer intervals have a subset of these edges.
  create_generated_clock -name wake_clock -source [divider_pin WAKE CLK] -master_clock clk \
    -edges {1 31 33} [ripple_inverter WAKE]

  create_generated_clock -name select_clock -source [divider_pin {stage[3].bit_value} CLK] \
    -master_clock stage_clock_3 -divide_by 2 [divider_pin {stage[3].bit_value} Q]

  set derived_clocks [get_clocks {stage_clock_* wake_clock select_clock}]
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# BOUNDARY
set async_inputs [get_ports {RST_N NSEL3 NSEL2 NSEL1 NSEL0}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_load 0.010 [get_ports WAKE]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0 $async_inputs
set_input_delay {*}$outside -min 0 $async_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_pct}] [get_ports WAKE]
set_output_delay {*}$outside -min 0 [get_ports WAKE]

# ASYNCHRONOUS INPUTS
# RST_N is released through the two-flop synchroniser, and NSEL is sampled twice and accepted
# only when two samples agree, so both keep a bound on their wires and no hold check.
set_max_delay $async_bound_ns -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# RESET RELEASE
# While reset holds the count at zero, every stage clock, WAKE and stage 3's output rest, so the
# release of the synchroniser meets none of their edges. The first comes a CLK period later.
if {[llength $derived_clocks]} {
  set_false_path -hold -from [divider_register {reset_sync[1]}] -to $derived_clocks
}
