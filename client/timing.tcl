# Timing of the routed client design at tt and ss, and the arrival at each full adder's inputs
set results $::env(CLIENT_RESULTS)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {tt tt_025C_1v80 ss ss_100C_1v60}

define_corners {*}[dict keys $corners]
dict for {corner name} $corners {
  read_liberty -corner $corner $kit/sky130_fd_sc_hd__$name.lib
  read_liberty -corner $corner lib/eslice__$name.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner [dict keys $corners] {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

set period [get_property [get_clocks clk] period]
puts "corner period_ns setup_slack_ns hold_slack_ns"
foreach corner [dict keys $corners] {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "%s %.2f %.3f %.3f" $corner $period $setup $hold]
}

# cells
set counts [dict create]
set logic 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} $name]} {
    continue
  }
  incr logic
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
  if {[string match es_* $name]} {
    dict incr counts $name
  }
}
puts "\n== cells"
puts [format "logic cells %d, area %.1f um2 without fill, tap and decap cells" $logic $area]
dict for {name count} $counts {
  puts "$name $count"
}

# Arrival at every input of the full adders, the later of rise and fall, with the driver
# of each input so that the carry chain can be read off
proc latest_arrival {pin corner} {
  # with_output_to_variable catches nothing inside a proc, so the report is redirected here
  sta::redirect_string_begin
  set failed [catch {report_arrival -scene $corner -digits 3 $pin} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  set latest ""
  foreach {all rise fall} [regexp -all -inline {r\s+\S+:(\S+)\s+f\s+\S+:(\S+)} $text] {
    foreach value [list $rise $fall] {
      if {[string is double -strict $value] && ($latest eq "" || $value > $latest)} {
        set latest $value
      }
    }
  }
  # a pin on a constant has no arrival
  if {[string trim $text] eq ""} {
    return "-"
  }
  if {$latest eq ""} {
    error "cannot read the arrival at [get_full_name $pin] in $corner: $text"
  }
  return $latest
}

puts "\n== full adder inputs: instance pin driver tt_arrival_ns ss_arrival_ns"
set adders [concat [get_cells -quiet -hierarchical -filter "ref_name =~ es_fa*"] \
  [get_cells -quiet -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__fa_*"]]
foreach cell [lsort -dictionary [lmap adder $adders {get_full_name $adder}]] {
  foreach pin [get_pins -of_objects [get_cells $cell] -filter "direction == input"] {
    set drivers [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    set driver [expr {[llength $drivers] ? [get_full_name [lindex $drivers 0]] : "port"}]
    set line "$cell [get_property $pin lib_pin_name] $driver"
    foreach corner [dict keys $corners] {
      append line " " [latest_arrival $pin $corner]
    }
    puts $line
  }
}

foreach corner [dict keys $corners] {
  puts "\n== $corner setup"
  report_checks -path_delay max -corner $corner -fields {slew cap fanout} -digits 3
}
