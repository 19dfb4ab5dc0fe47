# Read one Liberty file

# Take the file from the environment, because sta passes no script arguments
if {![info exists ::env(LIBERTY_FILE)] || $::env(LIBERTY_FILE) eq ""} {
  puts "Error: set LIBERTY_FILE to the Liberty file to read"
  exit 1
}
set liberty_file $::env(LIBERTY_FILE)
if {![file readable $liberty_file]} {
  puts "Error: cannot read $liberty_file"
  exit 1
}

# Read it and report what was loaded
if {[catch {read_liberty $liberty_file} message]} {
  puts "Error: read_liberty $liberty_file failed: $message"
  exit 1
}
set cells [get_lib_cells */*]
puts "read_liberty: [llength $cells] cells from $liberty_file"
exit 0
