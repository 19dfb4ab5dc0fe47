# Time a chain of cells in POCV mode

# Check the inputs
source [file join [file dirname [info script]] inputs.tcl]
require_inputs {LIBERTY_FILE NETLIST_FILE TOP_MODULE INPUT_SLEW OUTPUT_LOAD} {LIBERTY_FILE NETLIST_FILE}
foreach name {INPUT_SLEW OUTPUT_LOAD} {
  if {![string is double -strict $::env($name)] || $::env($name) < 0} {
    puts "Error: $name must be a number of at least 0, not '$::env($name)'"
    exit 1
  }
}

# Set the POCV mode before read_liberty. Setting it after a timing update
# aborts sta with a heap corruption.
set sta_pocv_mode normal
set sta_pocv_quantile 3

# Read the library and the netlist
read_design

# Find the chain's two ports
set inputs [all_inputs]
set outputs [all_outputs]
if {[llength $inputs] != 1 || [llength $outputs] != 1} {
  puts "Error: the chain needs one input and one output port, it has\
    [llength $inputs] and [llength $outputs]"
  exit 1
}
set input_port [get_full_name [lindex $inputs 0]]
set output_port [get_full_name [lindex $outputs 0]]

# Constrain the ports against a virtual clock
set_cmd_units -time ns -capacitance pF
create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [get_ports $input_port]
set_output_delay 0 -clock virtual_clock [get_ports $output_port]
set_input_transition $::env(INPUT_SLEW) [get_ports $input_port]
set_load $::env(OUTPUT_LOAD) [get_ports $output_port]

proc fail {message} {
  puts "Error: $message"
  exit 1
}

# Pull one number that follows a label out of a delay calculation report
proc report_value {report pattern what} {
  if {![regexp -line -- "^${pattern} = (\\S+)\$" $report -> value]} {
    fail "no '$what' in the delay calculation report:\n$report"
  }
  return $value
}

# Return the mean and sigma of the arrival at a pin, from report_arrival
proc arrival_at {pin rf min_max} {
  sta::redirect_string_begin
  report_arrival -report_variance -digits 9 $pin
  set text [string trim [sta::redirect_string_end]]
  set number {([-0-9.eE+]+)\[([-0-9.eE+]+)\]}
  set pattern "^\\(virtual_clock \\^\\) r $number:$number f $number:$number\$"
  if {![regexp $pattern $text -> rise_min rise_min_sigma rise_max rise_max_sigma \
          fall_min fall_min_sigma fall_max fall_max_sigma]} {
    fail "cannot read the arrival at $pin: '$text'"
  }
  set mean [set ${rf}_${min_max}]
  set sigma [set ${rf}_${min_max}_sigma]
  return [list $mean $sigma]
}

# Find the one enabled arc from one pin to another that ends in a transition
proc stage_arc {from_pin to_pin to_rf} {
  set found {}
  set vertex [lindex [$to_pin vertices] 0]
  set edges [$vertex in_edge_iterator]
  while {[$edges has_next]} {
    set edge [$edges next]
    if {[$edge from_pin] ne $from_pin || [$edge is_disabled_constant]} {
      continue
    }
    foreach arc [$edge timing_arcs] {
      if {[$arc to_edge_name] eq $to_rf} {
        lappend found [list $edge $arc]
      }
    }
  }
  $edges finish
  if {[llength $found] != 1} {
    fail "[llength $found] enabled arcs from [get_full_name $from_pin] to\
      [get_full_name $to_pin] end in a $to_rf transition, the chain needs exactly one"
  }
  return [lindex $found 0]
}

puts "chain top=$::env(TOP_MODULE) input=$input_port output=$output_port\
  input_slew=$::env(INPUT_SLEW) output_load=$::env(OUTPUT_LOAD)\
  pocv_mode=$sta_pocv_mode pocv_quantile=$sta_pocv_quantile"

# Report every stage of the latest and earliest path to each output transition
foreach min_max {max min} {
  set side [expr {$min_max eq "max" ? "late" : "early"}]
  foreach rf {rise fall} {
    set path_ends [find_timing_paths -path_delay $min_max -${rf}_to [get_ports $output_port]]
    if {[llength $path_ends] != 1} {
      fail "found [llength $path_ends] $min_max paths to $output_port $rf"
    }

    # Copy what is needed out of the path end at once, because later reports
    # free it and a stale handle crashes sta
    set path_end [lindex $path_ends 0]
    set arrival [format %.9f [sta::time_sta_ui [$path_end data_arrival_time]]]
    set pins [lreverse [[$path_end path] pins]]
    set count [llength $pins]
    if {$count < 4 || $count % 2 != 0
        || [get_full_name [lindex $pins 0]] ne $input_port
        || [get_full_name [lindex $pins end]] ne $output_port} {
      fail "the $min_max path to $output_port $rf does not run from port to port\
        through whole stages"
    }

    # Walk back from the output, so each stage's output transition is known
    set stage_count [expr {($count - 2) / 2}]
    set to_rf $rf
    set lines {}
    for {set stage $stage_count} {$stage >= 1} {incr stage -1} {
      set from_pin [lindex $pins [expr {2 * $stage - 1}]]
      set to_pin [lindex $pins [expr {2 * $stage}]]
      set instance [$from_pin instance]
      if {$instance ne [$to_pin instance]} {
        fail "[get_full_name $from_pin] and [get_full_name $to_pin] are not on one instance"
      }
      lassign [stage_arc $from_pin $to_pin $to_rf] edge arc
      set from_rf [$arc from_edge_name]
      set when [string map {" " ""} [$edge cond]]
      if {$when eq ""} {
        set when "-"
      }

      # Take the lookup point and the table values from the delay calculation
      set report [sta::report_delay_calc_cmd $edge $arc [sta::cmd_scene] $min_max 9]
      set input_slew [report_value $report {-+ input_net_transition} "input_net_transition"]
      set load [report_value $report {\|\s+total_output_net_capacitance} \
                  "total_output_net_capacitance"]
      set delay [report_value $report "Delay" "Delay"]
      set sigma [report_value $report "Delay sigma\\($side\\)" "Delay sigma($side)"]
      set slew [report_value $report "Slew" "Slew"]
      set slew_sigma [report_value $report "Slew sigma\\($side\\)" "Slew sigma($side)"]
      lassign [arrival_at [get_full_name $to_pin] $to_rf $min_max] arrival_mean arrival_sigma

      set line "stage analysis=$min_max output=$rf index=$stage"
      append line " instance=[get_full_name $instance]"
      append line " cell=[get_property $instance ref_name]"
      append line " from=[$from_pin port_name] to=[$to_pin port_name]"
      append line " from_edge=$from_rf to_edge=$to_rf when=$when"
      append line " input_slew=$input_slew load=$load delay=$delay sigma=$sigma"
      append line " slew=$slew slew_sigma=$slew_sigma"
      append line " arrival_mean=$arrival_mean arrival_sigma=$arrival_sigma"
      set lines [linsert $lines 0 $line]
      set to_rf $from_rf
    }
    foreach line $lines {
      puts $line
    }

    # Report the arrival at the output port
    lassign [arrival_at $output_port $rf $min_max] arrival_mean arrival_sigma
    puts "path analysis=$min_max output=$rf stages=$stage_count arrival=$arrival\
      arrival_mean=$arrival_mean arrival_sigma=$arrival_sigma"
  }
}
puts "end"
exit 0
