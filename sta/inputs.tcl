# Script inputs from the environment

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
