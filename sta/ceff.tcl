# CALCULATORS
puts "== calculators [sta::delay_calc_names]"
if {$::env(CEFF_STEP) eq "calculators"} {
  exit
}

# DESIGN
# etalonlib/ceffsta.py sets LIBERTY, NETLIST, TOP, SPEF, CASES and CALCULATOR. Each line of CASES
# holds instance, input port, output port, related pin, output pin, input edge, output edge, slew
# (library time unit) and the cond text of the kept edge without blanks.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)
set_load 0 [all_outputs]
create_clock -name virtual -period 1000
set_delay_calculator $::env(CALCULATOR)

set file [open $::env(CASES)]
set cases {}
while {[gets $file line] >= 0} {
  lappend cases $line
}
close $file

# EDGES AND INPUTS
# Every edge of an instance but the one of its timing group is disabled before the first delay
# calculation, because OpenSTA 3.1.0 keeps the slews it has found when an edge is disabled later.
# Both input edges get the slew, so the other arc of a non_unate group, which reads the same tables,
# gives the same figures at the driver pin. Only the case's input edge gets an arrival.
foreach case $cases {
  lassign $case instance input output from to input_edge output_edge slew cond
  set port [get_ports $input]
  set_input_transition $slew $port
  set_input_delay -$input_edge 0 -clock virtual $port

  set from_pin [get_pins $instance/$from]
  set to_pin [get_pins $instance/$to]
  set kept {}
  set disabled 0
  foreach edge [lindex [get_timing_edges -of_objects [get_cells $instance]] 0] {
    if {[$edge from_pin] eq $from_pin && [$edge to_pin] eq $to_pin && [$edge role] eq "combinational"
        && [string map {" " ""} [$edge cond]] eq $cond} {
      lappend kept $edge
    } else {
      sta::disable_edge $edge
      incr disabled
    }
  }
  if {[llength $kept] != 1} {
    error "[llength $kept] edges from $instance/$from to $instance/$to with cond {$cond}"
  }
  puts "== edge $instance cond {[[lindex $kept 0] cond]} disabled $disabled"
}

# RESULTS
# The arrivals are read from the timing graph, which find_timing fills in.
sta::find_timing
# Arrivals and slews in seconds, straight from the timing graph. The pi model (near capacitance,
# resistance, far capacitance) and the net capacitance are in farads and ohms.
foreach case $cases {
  lassign $case instance input output from to input_edge output_edge slew cond
  set source [lindex [sta::Pin_vertices [sta::get_port_pin [get_ports $input]]] 0]
  set driver_pin [get_pins $instance/$to]
  set driver [lindex [sta::Pin_vertices $driver_pin] 0]
  set load [lindex [sta::Pin_vertices [sta::get_port_pin [get_ports $output]]] 0]
  set driver_path [sta::vertex_worst_arrival_path_rf $driver $output_edge max]
  set load_path [sta::vertex_worst_arrival_path_rf $load $output_edge max]
  if {$driver_path eq "NULL" || $load_path eq "NULL"} {
    error "no $output_edge arrival at $instance/$to or $output"
  }
  puts "== case $instance $output_edge input_slew [$source slew $input_edge max]\
    driver_delay [$driver_path arrival] driver_slew [$driver slew $output_edge max]\
    far_delay [$load_path arrival] far_slew [$load slew $output_edge max]"
  set net [get_nets -of_objects $driver_pin]
  puts "== net $instance [$net capacitance [lindex [sta::scenes] 0] max]"
  set pi [sta::find_pi_elmore $driver_pin $output_edge max]
  if {[llength $pi] == 3} {
    puts "== pi $instance $pi"
  }
}
puts "== end"
