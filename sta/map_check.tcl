# Time a mapped netlist

# Check the inputs
source [file join [file dirname [info script]] inputs.tcl]
require_inputs {LIBERTY_FILE NETLIST_FILE TOP_MODULE INPUT_SLEW OUTPUT_LOAD} {LIBERTY_FILE NETLIST_FILE}

# Read the library and the netlist
read_design

# Constrain every port against a virtual clock
set_cmd_units -time ns -capacitance pF
create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition $::env(INPUT_SLEW) [all_inputs]
set_load $::env(OUTPUT_LOAD) [all_outputs]

# Report the setup checks and the slowest path to each output
check_setup -verbose
report_checks -path_delay max -format full -fields {slew capacitance fanout input_pin net} \
  -group_path_count 100 -endpoint_path_count 1 -digits 4
exit 0
