# Sourced by novolt.correlate.sta once it has set the run's variables.

# design
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top
set_cmd_units -time ps -capacitance fF

# OpenSTA keeps the arcs without a when beside the conditional ones under case analysis unless told, and those hold
# the slowest side state. A pinned run turns them off to time the arcs of the side state that case analysis sets,
# and a run without case analysis keeps OpenSTA's default of 1.
set sta_cond_default_arcs_enabled $default_arcs

# Look names up whole. get_ports and get_nets read their argument as a pattern, and a bus bit such as a[0] could
# match another name or none.
foreach port [get_ports *] {
  set port_named([get_full_name $port]) $port
}
foreach net [get_nets *] {
  set net_named([get_full_name $net]) $net
}

proc novolt_port {name} {
  global port_named
  if {![info exists port_named($name)]} {
    error "novolt: the design has no port $name"
  }
  return $port_named($name)
}

# A case on an internal net goes on the pin that drives it, since set_case_analysis takes no net.
proc novolt_driver {name} {
  global net_named
  if {![info exists net_named($name)]} {
    error "novolt: the design has no net $name"
  }
  set drivers [get_pins -of_objects $net_named($name) -filter "direction == output"]
  if {[llength $drivers] != 1} {
    error "novolt: net $name has [llength $drivers] drivers"
  }
  return $drivers
}

# inputs and loads
set_input_transition $slew_ps [all_inputs]
set_input_delay 0 [all_inputs]
foreach {name load_ff} $loads {
  set_load $load_ff [novolt_port $name]
}

# wires
# OpenSTA leaves the library's default_wire_load unused (finding P3), so the model is named here. With several
# libraries read, it takes the group of the first library that holds one, and the wire check below catches a group
# that differs from the branches.
if {$wire_load ne ""} {
  set_wire_load_model -name $wire_load
}
if {$spef ne ""} {
  puts "novolt spef"
  read_spef $spef
  puts "novolt spef read"
}

# wire check
# The wire-load networks are built as the delays are found, and find_elmore reads 0 before that.
if {[llength $check_nets]} {
  sta::find_delays
}
foreach name $check_nets {
  if {![info exists net_named($name)]} {
    error "novolt: the design has no net $name"
  }
  set net $net_named($name)
  puts "novolt net $name"
  report_net -digits 6 [get_full_name $net]
  set pins [sta::net_connected_pins_sorted $net]
  foreach driver $pins {
    if {![$driver is_driver]} {
      continue
    }
    foreach load $pins {
      if {[$load is_load]} {
        puts "novolt elmore [get_full_name $load] [sta::find_elmore $driver $load rise max]\
          [sta::find_elmore $driver $load fall max]"
      }
    }
  }
}

# fixed nets
foreach {name value} $case_ports {
  set_case_analysis $value [novolt_port $name]
}
foreach {name value} $case_nets {
  set_case_analysis $value [novolt_driver $name]
}

# one report per vector and request, each after a line that names them
set vector_index 0
foreach vector $vectors {
  foreach {name value} $vector {
    set_case_analysis $value [novolt_port $name]
  }
  set request_index 0
  foreach request $requests {
    lassign $request start start_edge endpoint edge
    set options [list -unconstrained -path_delay max -${edge}_to [novolt_port $endpoint]]
    if {$start ne ""} {
      if {$start_edge eq ""} {
        lappend options -from [novolt_port $start]
      } else {
        lappend options -${start_edge}_from [novolt_port $start]
      }
    }
    puts "novolt report $vector_index $request_index"
    report_checks {*}$options -fields {slew input_pins} -digits 4
    incr request_index
  }
  foreach {name value} $vector {
    unset_case_analysis [novolt_port $name]
  }
  incr vector_index
}
puts "novolt end"
