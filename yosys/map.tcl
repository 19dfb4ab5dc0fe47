# Map a design onto one Liberty file

# Take the files from the environment like the sta scripts do
foreach name {LIBERTY_FILE VERILOG_FILE TOP_MODULE NETLIST_FILE STAT_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "ERROR: set $name before running this script"
    exit 1
  }
}
set liberty_file $::env(LIBERTY_FILE)
set verilog_file $::env(VERILOG_FILE)
set top_module $::env(TOP_MODULE)
set netlist_file $::env(NETLIST_FILE)
set stat_file $::env(STAT_FILE)

# Read the library cells and the design
yosys read_liberty -lib $liberty_file
yosys read_verilog $verilog_file

# Synthesize flat and map onto the library
yosys synth -flatten -top $top_module
yosys abc -liberty $liberty_file
yosys opt_clean -purge

# Drop the $scopeinfo cells that flattening leaves. They hold no logic and are
# not library cells, so the cell check would refuse them.
yosys delete {t:$scopeinfo}

# Report and write the mapped netlist
yosys stat -liberty $liberty_file
yosys tee -q -o $stat_file stat -json -liberty $liberty_file
yosys write_verilog -noattr -noexpr $netlist_file
