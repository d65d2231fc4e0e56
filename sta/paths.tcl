# DESIGN AND CONSTRAINTS
proc read_chain {} {
  global design top clock_period clock_slew wire_caps
  read_verilog $design
  link_design $top
  create_clock -name clk -period $clock_period [get_ports CLK]
  set_clock_transition $clock_slew [get_clocks clk]
  foreach {net cap} $wire_caps {
    set_load $cap [get_nets $net]
  }
}

# PATH DELAYS
# One line a path and data edge at D, in ps from the launching CLK pin's arrival to the data
# arrival at the capturing D pin.
proc time_paths {source} {
  foreach {launch capture} {ff1 ff2 ff2 ff3} {
    set clock_pin [get_pins $launch/CLK]
    set data_pin [get_pins $capture/D]
    foreach edge {rise fall} {
      set ends [find_timing_paths -from $clock_pin -${edge}_to $data_pin -path_delay max]
      if {[llength $ends] != 1} {
        error "[llength $ends] path ends from $launch/CLK to $edge at $capture/D, not one"
      }
      set arrival [[lindex $ends 0] data_arrival_time]

      # Query the clock pin's arrival only once the path end is read. In OpenSTA 3.1 this query
      # crashes before timing is updated, and a path end used after it crashes too.
      set launch_arrival [sta::time_ui_sta [get_property $clock_pin arrival_max_rise]]
      puts [format "path %s %s %s %s %.6f" $source $launch $capture $edge \
              [expr {($arrival - $launch_arrival) * 1e12}]]
    }
  }
}

# FROM THE LIBERTY TABLES
# The variables are set by run.tcl, which udalshift.check.paths writes in the run folder before it
# sources this file.
read_liberty $liberty
read_chain
time_paths liberty

# FROM THE SDF WRITTEN ABOVE
write_sdf -digits $sdf_digits -no_timestamp -no_version $sdf_file
read_chain
read_sdf $sdf_file

# Report the annotation count so that a read-back which annotated nothing, and so timed the
# Liberty tables again, is caught.
with_output_to_variable annotation { report_annotated_delay -cell }
if {![regexp {cell arcs\s+(\d+)\s+(\d+)\s+(\d+)} $annotation -> total annotated missing]} {
  error "report_annotated_delay has no cell arcs line"
}
puts "annotated $annotated of $total cell arcs"
time_paths sdf
