# Inputs of the STA scripts

# Take the inputs from the environment, because sta passes no script arguments
proc require_inputs {names files} {
  foreach name $names {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      puts "Error: set $name before running this script"
      exit 1
    }
  }
  foreach name $files {
    if {![file readable $::env($name)]} {
      puts "Error: cannot read $::env($name)"
      exit 1
    }
  }
}

# Read the library and the netlist
proc read_design {} {
  if {[catch {
    read_liberty $::env(LIBERTY_FILE)
    read_verilog $::env(NETLIST_FILE)
    link_design $::env(TOP_MODULE)
  } message]} {
    puts "Error: reading the design failed: $message"
    exit 1
  }
}
